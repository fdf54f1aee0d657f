VERSION 5.7 ;
SITE unithd
  SIZE 0.460 BY 2.720 ;
END unithd
MACRO sky130_fd_sc_hd__case_a_1
  CLASS CORE ;
  SIZE 9.990 BY 2.720 ;
END sky130_fd_sc_hd__case_a_1
MACRO sky130_fd_sc_hd__case_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
END sky130_fd_sc_hd__case_a
MACRO sky130_fd_sc_hd__case_nosize
  CLASS CORE ;
END sky130_fd_sc_hd__case_nosize
MACRO sky130_fd_sc_hd__case_garbled
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END sky130_fd_sc_hd__case_garbled
MACRO sky130_fd_sc_hd__case_negative
  SIZE -1.380 BY 2.720 ;
END sky130_fd_sc_hd__case_negative
END LIBRARY
