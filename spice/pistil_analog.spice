* ============================================================================
* pistil_analog.spice  analog top of the Pistil clock
* ============================================================================

.subckt pistil_analog VDD VSS EN REF RST_B BN0 BN1 BN2 BN3 BN4 BN5
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29
+ DTH0 DTH1 CLK_LOG DEC0 DEC1 CKP CKN DIV32 REFB GATE DIV64

* ---- Bias and regulator -----------------------------------------------------
xbias  VDD EN VREF IB0 IB1 IB2 IB3 VSS bias_beta
xldo   VDD VREF EN IB2 VREG VSS ldo

* ---- Oscillator ---------------------------------------------------------------
xosc   VREG OUTP OUTN VK IB3 B0 B1 B2 B3 B4 B5
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ UP VDD VSS osc

* ---- Bank drivers ---------------------------------------------------------------
* Inverters rather than buffers halve the drivers' device count, so the logic's
* bank outputs arrive here active low.
xdrvb0  B0 BN0 VDD VSS sg13g2_inv_1
xdrvb1  B1 BN1 VDD VSS sg13g2_inv_1
xdrvb2  B2 BN2 VDD VSS sg13g2_inv_1
xdrvb3  B3 BN3 VDD VSS sg13g2_inv_1
xdrvb4  B4 BN4 VDD VSS sg13g2_inv_1
xdrvb5  B5 BN5 VDD VSS sg13g2_inv_1
xdrvd0  D0 TN0 VDD VSS sg13g2_inv_1
xdrvd1  D1 TN1 VDD VSS sg13g2_inv_1
xdrvd2  D2 TN2 VDD VSS sg13g2_inv_1
xdrvd3  D3 TN3 VDD VSS sg13g2_inv_1
xdrvd4  D4 TN4 VDD VSS sg13g2_inv_1
xdrvd5  D5 TN5 VDD VSS sg13g2_inv_1
xdrvd6  D6 TN6 VDD VSS sg13g2_inv_1
xdrvd7  D7 TN7 VDD VSS sg13g2_inv_1
xdrvd8  D8 TN8 VDD VSS sg13g2_inv_1
xdrvd9  D9 TN9 VDD VSS sg13g2_inv_1
xdrvd10  D10 TN10 VDD VSS sg13g2_inv_1
xdrvd11  D11 TN11 VDD VSS sg13g2_inv_1
xdrvd12  D12 TN12 VDD VSS sg13g2_inv_1
xdrvd13  D13 TN13 VDD VSS sg13g2_inv_1
xdrvd14  D14 TN14 VDD VSS sg13g2_inv_1
xdrvd15  D15 TN15 VDD VSS sg13g2_inv_1
xdrvd16  D16 TN16 VDD VSS sg13g2_inv_1
xdrvd17  D17 TN17 VDD VSS sg13g2_inv_1
xdrvd18  D18 TN18 VDD VSS sg13g2_inv_1
xdrvd19  D19 TN19 VDD VSS sg13g2_inv_1
xdrvd20  D20 TN20 VDD VSS sg13g2_inv_1
xdrvd21  D21 TN21 VDD VSS sg13g2_inv_1
xdrvd22  D22 TN22 VDD VSS sg13g2_inv_1
xdrvd23  D23 TN23 VDD VSS sg13g2_inv_1
xdrvd24  D24 TN24 VDD VSS sg13g2_inv_1
xdrvd25  D25 TN25 VDD VSS sg13g2_inv_1
xdrvd26  D26 TN26 VDD VSS sg13g2_inv_1
xdrvd27  D27 TN27 VDD VSS sg13g2_inv_1
xdrvd28  D28 TN28 VDD VSS sg13g2_inv_1
xdrvd29  D29 TN29 VDD VSS sg13g2_inv_1
* dither unit at the reference rate, DTH0 while CLK_LOG is high
xdither D30 DTH1 DTH0 CLK_LOG VDD VSS sg13g2_mux2_1

* ---- Feedback divider -----------------------------------------------------------
xdiv2   OUTP OUTN DIVP DIVN IB0 VDD VSS div_cml2
xconv   DIVP DIVN CK4G VDD VSS cml2cmos
xdiv16  CK4G DIV32 DIV32B VDD VSS div_tspc16
* Band-search window: div32 reaches the count stage only while GATE is high,
* so the count is static once the logic closes the window.
xgate   DIV32G DIV32 GATE VDD VSS sg13g2_and2_1
xdiv64  DIV32G DIV64 DIV64B VDD VSS div_tspc2

* ---- Detector, logic clock and deserialiser --------------------------------------
xbbpd   REF DIV32 DIV32B RST_B UP CLK_LOG DEC0 DEC1 REFB VDD VSS bbpd

* ---- Output buffer ------------------------------------------------------------------
xbuf    OUTP OUTN CKP CKN IB1 VDD VSS buf_cml
.ends pistil_analog
