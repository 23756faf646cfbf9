* ============================================================================
* osc_fbank.spice  thermometer varactor bank of 31 fine units
* ============================================================================

.subckt osc_fbank OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ VSS

* thermometer units
xunit0  OUTP OUTN D0  VSS osc_fbank_unit
xunit1  OUTP OUTN D1  VSS osc_fbank_unit
xunit2  OUTP OUTN D2  VSS osc_fbank_unit
xunit3  OUTP OUTN D3  VSS osc_fbank_unit
xunit4  OUTP OUTN D4  VSS osc_fbank_unit
xunit5  OUTP OUTN D5  VSS osc_fbank_unit
xunit6  OUTP OUTN D6  VSS osc_fbank_unit
xunit7  OUTP OUTN D7  VSS osc_fbank_unit
xunit8  OUTP OUTN D8  VSS osc_fbank_unit
xunit9  OUTP OUTN D9  VSS osc_fbank_unit
xunit10 OUTP OUTN D10 VSS osc_fbank_unit
xunit11 OUTP OUTN D11 VSS osc_fbank_unit
xunit12 OUTP OUTN D12 VSS osc_fbank_unit
xunit13 OUTP OUTN D13 VSS osc_fbank_unit
xunit14 OUTP OUTN D14 VSS osc_fbank_unit
xunit15 OUTP OUTN D15 VSS osc_fbank_unit
xunit16 OUTP OUTN D16 VSS osc_fbank_unit
xunit17 OUTP OUTN D17 VSS osc_fbank_unit
xunit18 OUTP OUTN D18 VSS osc_fbank_unit
xunit19 OUTP OUTN D19 VSS osc_fbank_unit
xunit20 OUTP OUTN D20 VSS osc_fbank_unit
xunit21 OUTP OUTN D21 VSS osc_fbank_unit
xunit22 OUTP OUTN D22 VSS osc_fbank_unit
xunit23 OUTP OUTN D23 VSS osc_fbank_unit
xunit24 OUTP OUTN D24 VSS osc_fbank_unit
xunit25 OUTP OUTN D25 VSS osc_fbank_unit
xunit26 OUTP OUTN D26 VSS osc_fbank_unit
xunit27 OUTP OUTN D27 VSS osc_fbank_unit
xunit28 OUTP OUTN D28 VSS osc_fbank_unit
xunit29 OUTP OUTN D29 VSS osc_fbank_unit

* dither unit
xunit30 OUTP OUTN D30 VSS osc_fbank_unit

.ends osc_fbank
