* ============================================================================
* loop_behav.spice  behavioural analog top for loop development
* ============================================================================

* The ports match the transistor top, so either can be placed in the loop deck.
* Bank inputs are CMOS levels from the logic. B = 1 adds capacitance (lower
* frequency), T, DTH and the proportional unit at 1 take it away.

.subckt pistil_behav VDD VSS EN REF RST_B B0 B1 B2 B3 B4 B5
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ DTH0 DTH1 CLK_LOG DEC0 DEC1 CKP CKN DIV32 REFB

* ----------------------------------------------------------------------------
* Tank constants
* ----------------------------------------------------------------------------
* Frequency is FMAX / sqrt(1 + added capacitance), so 1/f^2 is linear in the
* codes as for an LC tank. At 8 GHz the coarse LSB is 20 MHz, the fine unit
* 2.2 MHz and the proportional unit 0.3 MHz, and at mid fine code the bands run
* from 8.65 GHz (code 0) to 7.40 GHz (code 63).
.param fmax    = 8.695e9
.param ccoarse = 5.906e-3
.param cfine   = 6.497e-4
.param cprop   = 8.86e-5

* ----------------------------------------------------------------------------
* Supply load
* ----------------------------------------------------------------------------
* Draws the plan's 21 mW at 1.2 V so that the supply measurement has a load.
RLOAD VDD VSS 68.6

* ----------------------------------------------------------------------------
* Reference input and clocks
* ----------------------------------------------------------------------------
AREF   [REF]   [ref_d]   behav_adc
ARSTB  [RST_B] [rstb_d]  behav_adc
AREFN  ref_d   refn_d    behav_inv
ARST   rstb_d  rst_d     behav_inv
BREFB  REFB VSS V = V(REF,VSS)

* REF/2 for clk_log, cleared while RST_B is low
ACLK   clk_n ref_d NULL rst_d clk_d clk_n behav_dff

* ----------------------------------------------------------------------------
* Detector and deserialiser
* ----------------------------------------------------------------------------
* Samples div32 on the REF rising edge. UP is the inverted sample.
ADIV   [DIV32] [div_d] behav_adc
ADET   div_d ref_d NULL NULL det_d up_d behav_det

* Shifts on the REF falling edge, so DEC0 and DEC1 are steady at the clk_log edge
ANEW   up_d  refn_d NULL NULL new_d  new_n behav_dff
AOLD   new_d refn_d NULL NULL old_d  old_n behav_dff

ADAC   [clk_d new_d old_d up_d] [CLK_LOG DEC1 DEC0 p] behav_dac

* ----------------------------------------------------------------------------
* Fine unit 31
* ----------------------------------------------------------------------------
* dither[0] is shown while clk_log is high and dither[1] while it is low.
BD30 d30 VSS V = (V(CLK_LOG,VSS)*V(DTH0,VSS) + (V(VDD,VSS) - V(CLK_LOG,VSS))*V(DTH1,VSS))
+ / V(VDD,VSS)

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* The phase in cycles is integrated on ph (1 pF, current in pA per Hz).
BCODE code VSS V = (V(B0,VSS) + 2*V(B1,VSS) + 4*V(B2,VSS) + 8*V(B3,VSS)
+ + 16*V(B4,VSS) + 32*V(B5,VSS)) / V(VDD,VSS)
BFINE fine VSS V = (V(d30,VSS)
+   + V(T0,VSS) + V(T1,VSS) + V(T2,VSS) + V(T3,VSS) + V(T4,VSS) + V(T5,VSS)
+   + V(T6,VSS) + V(T7,VSS) + V(T8,VSS) + V(T9,VSS) + V(T10,VSS) + V(T11,VSS)
+   + V(T12,VSS) + V(T13,VSS) + V(T14,VSS) + V(T15,VSS) + V(T16,VSS) + V(T17,VSS)
+   + V(T18,VSS) + V(T19,VSS) + V(T20,VSS) + V(T21,VSS) + V(T22,VSS) + V(T23,VSS)
+   + V(T24,VSS) + V(T25,VSS) + V(T26,VSS) + V(T27,VSS) + V(T28,VSS) + V(T29,VSS)) / V(VDD,VSS)
BPH VSS ph I = 1e-12*fmax / sqrt(1 + ccoarse*V(code,VSS) + cfine*(31 - V(fine,VSS))
+ + cprop*(1 - V(p,VSS)/1.2))
CPH ph VSS 1p
RPH ph VSS 1e15

BCKP  CKP   VSS V = 0.9 + 0.2*sin(6.283185307179586*V(ph,VSS))
BCKN  CKN   VSS V = 0.9 - 0.2*sin(6.283185307179586*V(ph,VSS))
BDIV  DIV32 VSS V = 0.5*V(VDD,VSS)*(1 + tanh(64*sin(6.283185307179586*V(ph,VSS)/32)))

* ----------------------------------------------------------------------------
* XSPICE models
* ----------------------------------------------------------------------------
.model behav_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model behav_dac dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
.model behav_inv d_inverter rise_delay=10p fall_delay=10p
.model behav_dff d_dff clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p
.model behav_det d_dff clk_delay=60p rise_delay=1p fall_delay=1p

.ends pistil_behav
