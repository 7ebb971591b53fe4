# ----------------------------------------------------------------------
# small.lef    Macros with good, missing and garbled sizes
# ----------------------------------------------------------------------
VERSION 5.7 ;
MACRO kw_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END kw_inv_1
MACRO kw_inv
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END kw_inv
MACRO kw_no_size
  CLASS CORE ;
  SITE unithd ;
END kw_no_size
MACRO kw_bad_size
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END kw_bad_size
END LIBRARY
