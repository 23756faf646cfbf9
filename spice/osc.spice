* ============================================================================
* osc.spice  LC oscillator with banks and coil
* ============================================================================
* The core's tail segments follow the two coarse MSBs (T1 = B5, T0 = B4).
* osc_fixed is the same tank around the fixed-bias core, for the swing
* comparison only.

* ---- Switched self-biased oscillator --------------------------------------------
.subckt osc VREG OUTP OUTN VK IB B0 B1 B2 B3 B4 B5
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ P VDD VSS

xcore   VREG OUTP OUTN VK B5 B4 IB VSS osc_core
xcbank  OUTP OUTN B5 B4 B3 B2 B1 B0 VDD VSS osc_cbank
xfbank  OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ VSS osc_fbank
xprop   OUTP OUTN P VSS osc_prop
xcoil   OUTP OUTN VREG coil_pi

.ends osc

* ---- Fixed-bias oscillator ------------------------------------------------------
.subckt osc_fixed VREG OUTP OUTN VB B0 B1 B2 B3 B4 B5
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ P VDD VSS

xcore   VREG OUTP OUTN VB B5 B4 VSS osc_core_fixed
xcbank  OUTP OUTN B5 B4 B3 B2 B1 B0 VDD VSS osc_cbank
xfbank  OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ VSS osc_fbank
xprop   OUTP OUTN P VSS osc_prop
xcoil   OUTP OUTN VREG coil_pi

.ends osc_fixed
