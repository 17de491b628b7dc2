VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO sample_ram
   CLASS BLOCK ;
   SIZE 40.0 BY 30.0 ;
   PIN din0[0]
      DIRECTION INPUT ;
      PORT
         LAYER met4 ;
         RECT 1.0 0.0 1.38 0.38 ;
      END
   END din0[0]
   PIN din0[1]
      DIRECTION INPUT ;
   END din0[1]
   PIN CLK0
      DIRECTION INPUT ;
   END CLK0
   PIN dout0[0]
      DIRECTION OUTPUT ;
   END dout0[0]
   PIN vccd1
      DIRECTION INOUT ;
      USE POWER ;
   END vccd1
END sample_ram
MACRO other_ram
   PIN addr
      DIRECTION INPUT ;
   END addr
END other_ram
END LIBRARY
