VERSION 5.7 ;
MACRO sg13g2_einvn_2
  CLASS CORE ;
  SIZE 4.32 BY 3.78 ;
END sg13g2_einvn_2
MACRO sg13g2_mux2_2
  CLASS CORE ;
  SIZE 5.28 BY 3.78 ;
END sg13g2_mux2_2
MACRO sg13g2_ebufn_4
  CLASS CORE ;
  SIZE 7.2 BY 3.78 ;
END sg13g2_ebufn_4
MACRO sg13g2_mux2_1
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1
MACRO sg13g2_buf_16
  CLASS CORE ;
  SIZE 12 BY 3.78 ;
END sg13g2_buf_16
END LIBRARY
