div bench  divider chain alone, dead tank and exact count
* ============================================================================
* div.sp  divider chain with a dead tank and at 8.2 GHz
* ============================================================================

.include $ROOT/spice/div_tspc16.spice

* ---- Settings -------------------------------------------------------------------

.param fin      = 8.2e9
.param vcm      = 0.95
.param swing    = 1.0
.param lowswing = 0.6
.param rsource  = 125
.param ibias    = 50u
.param nudge    = 0.2m

* swing and lowswing are differential peak-to-peak drives at the divider input,
* and lowswing is the floor of the swing row. rsource is half the tank's 250 ohm
* loss. floor is an ngspice function, hence the name lowswing.

* ---- Supply and bias ------------------------------------------------------------

VDD   VDD 0 {vdd}
IBC   VDD CIB {ibias}
IBF   VDD FIB {ibias}

* ---- Dead tank ------------------------------------------------------------------

* The dead chain has its own supply ramp, so its dynamic nodes start where a
* power-up leaves them and not at the operating point. Its edges are counted
* from 10 ns on, after the ramp.
VDDDEAD VDDD 0 pwl(0 0 5n {vdd})
IBD     VDDD DIB pwl(0 0 5n {ibias})
VDEAD   DCM 0 pwl(0 0 5n {vcm})
RDEADP  DCM DINP {rsource}
RDEADN  DCM DINN {rsource}

* A noiseless divider can rest on an unstable balance for the whole record, so a
* 25 mV differential nudge at 10.5 ns stands in for noise.
INUDGE DINP DINN pulse(0 {nudge} 10.5n 10p 10p 100p 1)

XDIVD   DINP DINN DDIVP DDIVN DIB VDDD 0 div_cml2
XCONVD  DDIVP DDIVN DCK4G VDDD 0 cml2cmos
XDIV16D DCK4G DDIV32 DDIV32B VDDD 0 div_tspc16
XDIV64D DDIV32 DDIV64 DDIV64B VDDD 0 div_tspc2

* detector pair and logic input
CDETDP  DDIV32 0 5f
CDETDN  DDIV32B 0 5f
CLOGD   DDIV64 0 3f

* ---- Tank at 1.0 Vpp ------------------------------------------------------------

VTANKP CTP 0 sin({vcm} {swing/4} {fin} 0 0 0)
VTANKN CTN 0 sin({vcm} {swing/4} {fin} 0 0 180)
RTANKP CTP CINP {rsource}
RTANKN CTN CINN {rsource}

XDIVC   CINP CINN CDIVP CDIVN CIB VDD 0 div_cml2
XCONVC  CDIVP CDIVN CCK4G VDD 0 cml2cmos
XDIV16C CCK4G CDIV32 CDIV32B VDD 0 div_tspc16
XDIV64C CDIV32 CDIV64 CDIV64B VDD 0 div_tspc2

* detector pair and logic input
CDETCP  CDIV32 0 5f
CDETCN  CDIV32B 0 5f
CLOGC   CDIV64 0 3f

* ---- Tank at the swing floor ----------------------------------------------------

VFLOORP FTP 0 sin({vcm} {lowswing/4} {fin} 0 0 0)
VFLOORN FTN 0 sin({vcm} {lowswing/4} {fin} 0 0 180)
RFLOORP FTP FINP {rsource}
RFLOORN FTN FINN {rsource}

XDIVF   FINP FINN FDIVP FDIVN FIB VDD 0 div_cml2
XCONVF  FDIVP FDIVN FCK4G VDD 0 cml2cmos
XDIV16F FCK4G FDIV32 FDIV32B VDD 0 div_tspc16
XDIV64F FDIV32 FDIV64 FDIV64B VDD 0 div_tspc2

* detector pair and logic input
CDETFP  FDIV32 0 5f
CDETFN  FDIV32B 0 5f
CLOGF   FDIV64 0 3f

* ---- Run ------------------------------------------------------------------------

.tran 3p 110n 0 3p

.control
set num_threads=1
option noinit
run
wrdata div_dead.txt v(ddivp)-v(ddivn) v(dck4g) v(xdiv16d.half1) v(xdiv16d.half2) v(xdiv16d.half3) v(ddiv32) v(ddiv64)
wrdata div_count.txt v(cinp)-v(cinn) v(cck4g) v(cdiv32) v(cdiv64)
wrdata div_floor.txt v(finp)-v(finn) v(fck4g) v(fdiv32) v(fdiv64)
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
