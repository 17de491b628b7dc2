VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE unithd
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd
MACRO sample_inv_16
  CLASS CORE ;
  SIZE 7.36 BY 2.72 ;
END sample_inv_16
MACRO sample_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SYMMETRY X Y R90 ;
END sample_inv_1
MACRO sample_nand2_1
  CLASS CORE ;
  SIZE 1.84 BY 2.72 ;
END sample_nand2_1
END LIBRARY
