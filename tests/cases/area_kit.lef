VERSION 5.7 ;
MACRO sky130_fd_sc_hd__clkbuf_16
  CLASS CORE ;
  SIZE 9.200 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__clkbuf_16
MACRO sky130_fd_sc_hd__clkbuf_8
  CLASS CORE ;
  SIZE 4.600 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__clkbuf_8
MACRO sky130_fd_sc_hd__clkbuf_16_under
  CLASS CORE ;
  SIZE 9.200 BY 2.720 ;
END sky130_fd_sc_hd__clkbuf_16_under
MACRO sky130_fd_sc_hd__clkbuf_16_near
  CLASS CORE ;
  SIZE 9.200 BY 2.720 ;
END sky130_fd_sc_hd__clkbuf_16_near
MACRO sky130_fd_sc_hd__clkbuf_16_tall
  CLASS CORE ;
  SIZE 9.200 BY 3.200 ;
END sky130_fd_sc_hd__clkbuf_16_tall
END LIBRARY
