VERSION 5.7 ;
MACRO sample_ram
   SIZE 40.0 BY 30.0 ;
   PIN din0[0]
      DIRECTION ;
   END din0[0]
END sample_ram
END LIBRARY
