# uxel_dh: the double-height site of the uxel cells (architecture section 2, R1).
# Two kit CoreSite rows (0.48 x 3.78). SYMMETRY X Y: every uxel_dh row, R0 or MX, is usable.
VERSION 5.7 ;
SITE uxel_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END uxel_dh
END LIBRARY
