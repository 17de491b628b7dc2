VERSION 5.7 ;
MACRO sample_inv_1
  CLASS CORE ;
  SIZE 1.38 2.72 ;
END sample_inv_1
MACRO sample_buf_1
  CLASS CORE ;
  SIZE 1.38 BY -2.72 ;
END sample_buf_1
END LIBRARY
