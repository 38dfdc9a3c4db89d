# Supply guard limits
VERSION 5.8 ;

PROPERTYDEFINITIONS
  LAYER contactLimit INTEGER ;
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Metal1
  TYPE		ROUTING ;
  WIDTH		0.16 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE	CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Via2
  TYPE	CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via2

LAYER Via3
  TYPE	CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

LAYER Metal4
  TYPE		ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal4

LAYER Via4
  TYPE	CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via4

LAYER Metal5
  TYPE		ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal5

LAYER TopVia1
  TYPE	CUT ;
  DCCURRENTDENSITY AVERAGE 1.4 ;
END TopVia1

LAYER TopMetal1
  TYPE		ROUTING ;
  DCCURRENTDENSITY AVERAGE 15 ;
END TopMetal1

VIA Via1_DEF DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_DEF

END LIBRARY
