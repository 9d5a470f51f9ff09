VERSION 5.7 ;
MACRO scsparefab__inv_2
  CLASS CORE ;
  FOREIGN scsparefab__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.985 0.705 1.335 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.895 0.380 1.065 2.385 ;
    END
  END Y
  PIN VPWR
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 1.840 1.015 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
  END
END scsparefab__inv_2
END LIBRARY
