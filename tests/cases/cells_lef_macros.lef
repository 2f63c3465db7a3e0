VERSION 5.7 ;
MACRO tiny_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END tiny_buf_1
MACRO tiny_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END tiny_nand2_1
MACRO tiny_inv_1
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
END tiny_inv_1
END LIBRARY
