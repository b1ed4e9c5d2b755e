VERSION 5.8 ;
MACRO dovetail_sample
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.5 BY 15.12 ;
  SITE dovetail_site ;
END dovetail_sample
END LIBRARY
