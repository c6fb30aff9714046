VERSION 5.7 ;
MACRO egmull__inv_1
  CLASS CORE ;
  SIZE 1.840 BY 4.080 ;
  SITE egmull_site ;
  PIN Y
  END Y
  PIN A
  END A
  PIN VPWR
  END VPWR
  PIN VGND
  END VGND
  PIN VPB
  END VPB
  PIN VNB
  END VNB
END egmull__inv_1
END LIBRARY
