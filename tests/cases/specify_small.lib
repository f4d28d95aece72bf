library (specify_small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 14");
    index_2 ("6, 25, 80");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 50");
    index_2 ("5, 50");
  }
  cell (itrim_dff) {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CK"; }
    pin (D) {
      direction : input;
      capacitance : 6;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("11.1, 11.2", "12.1, 12.2"); }
        fall_constraint (constraint_2x2) { values ("14.1, 14.2", "15.1, 15.2"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("5.1, 5.2", "6.1, 6.2"); }
        fall_constraint (constraint_2x2) { values ("2.1, 2.2", "3.1, 3.2"); }
      }
    }
    pin (CK) { direction : input; clock : true; capacitance : 8; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("11.1, 11.2, 11.3", "12.1, 12.2, 12.3"); }
        rise_transition (delay_2x3) { values ("211.1, 211.2, 211.3", "212.1, 212.2, 212.3"); }
        cell_fall (delay_2x3) { values ("21.1, 21.2, 21.3", "22.1, 22.2, 22.3"); }
        fall_transition (delay_2x3) { values ("221.1, 221.2, 221.3", "222.1, 222.2, 222.3"); }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("26.1, 26.2, 26.3", "27.1, 27.2, 27.3"); }
        rise_transition (delay_2x3) { values ("226.1, 226.2, 226.3", "227.1, 227.2, 227.3"); }
        cell_fall (delay_2x3) { values ("16.1, 16.2, 16.3", "17.1, 17.2, 17.3"); }
        fall_transition (delay_2x3) { values ("216.1, 216.2, 216.3", "217.1, 217.2, 217.3"); }
      }
    }
    pin (QE) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("31.1, 31.2, 31.3", "32.1, 32.2, 32.3"); }
        rise_transition (delay_2x3) { values ("231.1, 231.2, 231.3", "232.1, 232.2, 232.3"); }
        cell_fall (delay_2x3) { values ("41.1, 41.2, 41.3", "42.1, 42.2, 42.3"); }
        fall_transition (delay_2x3) { values ("241.1, 241.2, 241.3", "242.1, 242.2, 242.3"); }
      }
    }
    pin (QEN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("46.1, 46.2, 46.3", "47.1, 47.2, 47.3"); }
        rise_transition (delay_2x3) { values ("246.1, 246.2, 246.3", "247.1, 247.2, 247.3"); }
        cell_fall (delay_2x3) { values ("36.1, 36.2, 36.3", "37.1, 37.2, 37.3"); }
        fall_transition (delay_2x3) { values ("236.1, 236.2, 236.3", "237.1, 237.2, 237.3"); }
      }
    }
  }
  cell (itrim_latch) {
    latch (IQ, IQN) { enable : "CK"; data_in : "D"; }
    pin (D) {
      direction : input;
      capacitance : 6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("21.1, 21.2", "22.1, 22.2"); }
        fall_constraint (constraint_2x2) { values ("18.1, 18.2", "19.1, 19.2"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("7.1, 7.2", "8.1, 8.2"); }
        fall_constraint (constraint_2x2) { values ("9.1, 9.2", "10.1, 10.2"); }
      }
    }
    pin (CK) { direction : input; clock : true; capacitance : 8; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("51.1, 51.2, 51.3", "52.1, 52.2, 52.3"); }
        rise_transition (delay_2x3) { values ("251.1, 251.2, 251.3", "252.1, 252.2, 252.3"); }
        cell_fall (delay_2x3) { values ("61.1, 61.2, 61.3", "62.1, 62.2, 62.3"); }
        fall_transition (delay_2x3) { values ("261.1, 261.2, 261.3", "262.1, 262.2, 262.3"); }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x3) { values ("91.1, 91.2, 91.3", "92.1, 92.2, 92.3"); }
        rise_transition (delay_2x3) { values ("291.1, 291.2, 291.3", "292.1, 292.2, 292.3"); }
        cell_fall (delay_2x3) { values ("101.1, 101.2, 101.3", "102.1, 102.2, 102.3"); }
        fall_transition (delay_2x3) { values ("301.1, 301.2, 301.3", "302.1, 302.2, 302.3"); }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("66.1, 66.2, 66.3", "67.1, 67.2, 67.3"); }
        rise_transition (delay_2x3) { values ("266.1, 266.2, 266.3", "267.1, 267.2, 267.3"); }
        cell_fall (delay_2x3) { values ("56.1, 56.2, 56.3", "57.1, 57.2, 57.3"); }
        fall_transition (delay_2x3) { values ("256.1, 256.2, 256.3", "257.1, 257.2, 257.3"); }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_2x3) { values ("106.1, 106.2, 106.3", "107.1, 107.2, 107.3"); }
        rise_transition (delay_2x3) { values ("306.1, 306.2, 306.3", "307.1, 307.2, 307.3"); }
        cell_fall (delay_2x3) { values ("96.1, 96.2, 96.3", "97.1, 97.2, 97.3"); }
        fall_transition (delay_2x3) { values ("296.1, 296.2, 296.3", "297.1, 297.2, 297.3"); }
      }
    }
    pin (QE) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("71.1, 71.2, 71.3", "72.1, 72.2, 72.3"); }
        rise_transition (delay_2x3) { values ("271.1, 271.2, 271.3", "272.1, 272.2, 272.3"); }
        cell_fall (delay_2x3) { values ("81.1, 81.2, 81.3", "82.1, 82.2, 82.3"); }
        fall_transition (delay_2x3) { values ("281.1, 281.2, 281.3", "282.1, 282.2, 282.3"); }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x3) { values ("111.1, 111.2, 111.3", "112.1, 112.2, 112.3"); }
        rise_transition (delay_2x3) { values ("311.1, 311.2, 311.3", "312.1, 312.2, 312.3"); }
        cell_fall (delay_2x3) { values ("121.1, 121.2, 121.3", "122.1, 122.2, 122.3"); }
        fall_transition (delay_2x3) { values ("321.1, 321.2, 321.3", "322.1, 322.2, 322.3"); }
      }
    }
    pin (QEN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) { values ("86.1, 86.2, 86.3", "87.1, 87.2, 87.3"); }
        rise_transition (delay_2x3) { values ("286.1, 286.2, 286.3", "287.1, 287.2, 287.3"); }
        cell_fall (delay_2x3) { values ("76.1, 76.2, 76.3", "77.1, 77.2, 77.3"); }
        fall_transition (delay_2x3) { values ("276.1, 276.2, 276.3", "277.1, 277.2, 277.3"); }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_2x3) { values ("126.1, 126.2, 126.3", "127.1, 127.2, 127.3"); }
        rise_transition (delay_2x3) { values ("326.1, 326.2, 326.3", "327.1, 327.2, 327.3"); }
        cell_fall (delay_2x3) { values ("116.1, 116.2, 116.3", "117.1, 117.2, 117.3"); }
        fall_transition (delay_2x3) { values ("316.1, 316.2, 316.3", "317.1, 317.2, 317.3"); }
      }
    }
  }
}
