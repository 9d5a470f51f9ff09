VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380000 BY 2.720000 ;
  SITE unithd ;
END sky130_fd_sc_hd__inv_2
END LIBRARY
