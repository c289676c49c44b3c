VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rt_mim_pair
  CLASS BLOCK ;
  FOREIGN rt_mim_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 74.180 BY 78.180 ;
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.245 77.180 55.935 78.180 ;
    END
  END C1
  PIN C2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.245 0.000 55.935 1.000 ;
    END
  END C2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.000 0.700 76.180 ;
    END
  END VSS
  OBS
      LAYER met3 ;
        RECT 0.700 2.000 74.180 76.180 ;
      LAYER met4 ;
        RECT 1.000 2.335 12.030 13.030 ;
        RECT 13.230 2.335 17.845 13.030 ;
        RECT 19.645 2.335 24.260 13.030 ;
        RECT 25.460 2.335 30.075 13.030 ;
        RECT 31.875 2.335 36.490 13.030 ;
        RECT 37.690 2.335 42.305 13.030 ;
        RECT 44.105 2.335 48.720 13.030 ;
        RECT 49.920 2.335 54.535 13.030 ;
        RECT 56.335 2.335 60.950 13.030 ;
        RECT 62.150 2.335 73.180 13.030 ;
        RECT 0.335 15.230 11.030 26.260 ;
        RECT 63.150 15.230 73.845 26.260 ;
        RECT 0.335 27.460 11.030 38.490 ;
        RECT 63.150 27.460 73.845 38.490 ;
        RECT 0.335 39.690 11.030 50.720 ;
        RECT 63.150 39.690 73.845 50.720 ;
        RECT 0.335 51.920 11.030 62.950 ;
        POLYGON 30.475 1.000 30.475 15.230 26.460 15.230 26.460 62.950 35.490 62.950 35.490 15.230 31.475 15.230 31.475 1.000 ;
        POLYGON 42.705 1.000 42.705 15.230 38.690 15.230 38.690 62.950 47.720 62.950 47.720 15.230 43.705 15.230 43.705 1.000 ;
        RECT 63.150 51.920 73.845 62.950 ;
        RECT 1.000 65.150 12.030 75.845 ;
        RECT 13.230 65.150 17.845 75.845 ;
        RECT 19.645 65.150 24.260 75.845 ;
        RECT 25.460 65.150 30.075 75.845 ;
        RECT 31.875 65.150 36.490 75.845 ;
        RECT 37.690 65.150 42.305 75.845 ;
        RECT 44.105 65.150 48.720 75.845 ;
        RECT 49.920 65.150 54.535 75.845 ;
        RECT 56.335 65.150 60.950 75.845 ;
        RECT 62.150 65.150 73.180 75.845 ;
        POLYGON 14.230 15.230 14.230 62.950 18.245 62.950 18.245 77.180 19.245 77.180 19.245 62.950 23.260 62.950 23.260 15.230 ;
        POLYGON 50.920 15.230 50.920 62.950 54.935 62.950 54.935 77.180 55.935 77.180 55.935 62.950 59.950 62.950 59.950 15.230 ;
  END
END rt_mim_pair

END LIBRARY
