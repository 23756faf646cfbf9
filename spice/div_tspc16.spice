* ============================================================================
* div_tspc16.spice  four TSPC halvers from 4 GHz to the reference
* ============================================================================

.subckt div_tspc16 CK DIV DIVB VDD VSS
X1 CK     HALF1  HALF1B VDD VSS div_tspc2
X2 HALF1  HALF2  HALF2B VDD VSS div_tspc2
X3 HALF2  HALF3  HALF3B VDD VSS div_tspc2
X4 HALF3  DIV    DIVB   VDD VSS div_tspc2
.ends div_tspc16
