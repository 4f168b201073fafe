VERSION 5.7 ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
  END A
END sg13g2_inv_1

MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_nand2_1

MACRO sg13g2_a21oi_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END sg13g2_a21oi_1

MACRO sg13g2_buf_8
  CLASS CORE ;
  SIZE 6.24 BY 3.78 ;
END sg13g2_buf_8

MACRO sg13g2_mux2_1
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1

MACRO sg13g2_xor2_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
END sg13g2_xor2_1

MACRO sg13g2_ebufn_2
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END sg13g2_ebufn_2

MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
END sg13g2_dfrbp_1

MACRO sg13g2_only_cdl
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_only_cdl

END LIBRARY
