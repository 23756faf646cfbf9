* ============================================================================
* bbpd.spice  bang-bang detector with retiming and 2:1 deserialiser
* ============================================================================
.subckt bbpd REF DIV DIVB RST_B UP CLK_LOG DEC0 DEC1 REFCK VDD VSS

* reference buffer and falling-edge clock
Xrefbuf   REFCK     REF                      VDD VSS  sg13g2_buf_1
Xrefinv   refckb    REFCK                    VDD VSS  sg13g2_inv_1
* wire estimate, 30 um of lower metal to the detector and flops
CREFCK    REFCK     VSS   3f

* detector and retiming latch
* OUTP falls when DIV is below DIVB at the decision, and that sets UP.
Xsa       REFCK DIV DIVB outp outn           VDD VSS  bbpd_sa
Xsr       outp outn UP upb                   VDD VSS  bbpd_sr

* logic clock, REF divided by two
* RST_B must be the chip reset and never a reset synchronised to CLK_LOG,
* because holding this flop in reset stops CLK_LOG.
Xclkdiv   CLK_LOG clk_log_b REFCK clk_log_b RST_B VDD VSS  sg13g2_dfrbp_1

* 2:1 deserialiser
* UP is shifted on the REF falling edge, when the latch has long settled and
* the decision is two nanoseconds away from either REF rising edge. At each
* CLK_LOG rising edge DEC1 holds the newer decision and DEC0 the older one.
Xnewer    DEC1 refckb UP   RST_B             VDD VSS  sg13g2_dfrbpq_1
Xolder    DEC0 refckb DEC1 RST_B             VDD VSS  sg13g2_dfrbpq_1

.ends bbpd
