# Excerpt of the routed DEF that demo/route.tcl writes (make demo), nets D0 DN0 tm tmn
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN itrim_demo ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 214560 73080 ) ;
NETS 4 ;
    - D0 ( PIN D0 ) ( u_rt0 D ) + USE SIGNAL
      + ROUTED Metal4 ( 16080 630 0 ) ( * 21630 )
      NEW Metal2 ( 16080 21630 ) Via2_YX
      NEW Metal3 ( 16080 21630 ) Via3_XY
      NEW Metal3 ( 16080 21630 ) RECT ( -570 -100 0 100 )  ;
    - DN0 ( PIN DN0 ) ( u_rt0 DN ) + USE SIGNAL
      + ROUTED Metal4 ( 16560 630 0 ) ( * 22050 )
      NEW Metal2 ( 16560 22050 ) Via2_YX
      NEW Metal3 ( 16560 22050 ) Via3_XY
      NEW Metal3 ( 16560 22050 ) RECT ( -570 -100 0 100 )  ;
    - tm ( u_trig_s D ) ( u_trig_m Q ) + USE SIGNAL
      + ROUTED Metal3 ( 93840 36330 ) ( 114960 * )
      NEW Metal4 ( 93840 36330 ) ( * 50610 )
      NEW Metal2 ( 114960 31290 0 ) ( * 36330 )
      NEW Metal2 ( 114960 36330 ) Via2_YX
      NEW Metal3 ( 93840 36330 ) Via3_XY
      NEW Metal2 ( 93840 50610 ) Via2_YX
      NEW Metal3 ( 93840 50610 ) Via3_XY
      NEW Metal3 ( 93840 50610 ) RECT ( -570 -100 0 100 )  ;
    - tmn ( u_trig_s DN ) ( u_trig_m QN ) + USE SIGNAL
      + ROUTED Metal3 ( 94320 51030 ) ( 115440 * )
      NEW Metal4 ( 115440 27930 ) ( * 51030 )
      NEW Metal2 ( 115440 27930 ) Via2_YX
      NEW Metal3 ( 115440 27930 ) Via3_XY
      NEW Metal3 ( 115440 51030 ) Via3_XY
      NEW Metal2 ( 94320 51030 ) Via2_YX
      NEW Metal3 ( 115440 27930 ) RECT ( -570 -100 0 100 )  ;
END NETS
END DESIGN
