# grotile's row site: one bitcell row high (4.14 um), on a 0.46 um step.
# Every row cell (bitcells, dummy, tap strap) is a whole number of these sites.
VERSION 5.7 ;
SITE grotile_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 4.14 ;
END grotile_site

END LIBRARY
