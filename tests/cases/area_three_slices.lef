VERSION 5.7 ;
MACRO spine_chain_case
  CLASS BLOCK ;
  SIZE 10.000 BY 8.640 ;
END spine_chain_case
END LIBRARY
