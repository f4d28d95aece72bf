* itrim_dff: master-slave retiming D flip-flop of the Itrim library (IHP SG13G2),
* LVS reference, written apart from the layout. Q takes D on the rising edge of CK.
* Two itrim_latch (transparent while their own CK input is high): the master gets the
* clock twisted (transparent while CK is low), the slave gets it straight (transparent
* while CK is high); master Q QN drive slave D DN (L1 to L1). The master's followers
* (QE QEN) are drawn in its latch and load nothing here.
* Levels: D DN, Q QN at L1; CK CKN, QE QEN at L2 (architecture, section 3.3).
.subckt itrim_dff D DN CK CKN Q QN QE QEN VBIAS VCC VEE
Xmaster D DN CKN CK mq mqn mqe mqen VBIAS VCC VEE itrim_latch
Xslave mq mqn CK CKN Q QN QE QEN VBIAS VCC VEE itrim_latch
.ends itrim_dff
