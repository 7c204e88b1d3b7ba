VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
  SIZE 5.280 BY 3.360 ;
END cell_b
MACRO cell_garbled
  CLASS CORE ;
  SIZE 5.280 3.360 ;
END cell_garbled
MACRO cell_twice
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
  SIZE 2.880 BY 3.360 ;
END cell_twice
END LIBRARY
