# ixw_site.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ixw_hvsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.46 ;
END ixw_hvsite

END LIBRARY
