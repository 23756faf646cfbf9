* pistil detector offset
* ============================================================================
* bbpd.sp  detector balance point by binary search
* ============================================================================

.include $ROOT/spice/bbpd.spice

* ---- Stimulus timing --------------------------------------------------------
.param period = {1 / fref}
.param tref   = 150p
.param ramp   = 40p
.param fall   = {tref + period / 4}

VDD  vdd   0 {vdd}
VRST rst_b 0 {vdd}

* ---- REF through 50 ohm -----------------------------------------------------
VREF ref_source 0 PULSE(0 {vdd} {tref} 50p 50p {period / 2 - 50p} {period})
RREF ref_source ref 50

XBBPD ref div divb rst_b up clk_log dec0 dec1 refck vdd 0 bbpd

* ---- Last divider stage and its div64 load ----------------------------------
* The divider clock edge starts VDELAY picoseconds after the REF source edge.
* A DC value is altered between runs because an altered PULSE keeps only six
* digits of its delay.
VDELAY delay 0 0
BSTEP  step 0 V = {vdd} * (min(max((time - {tref} - v(delay) * 1e-12) / {ramp}, 0), 1)
+                        - min(max((time - {fall} - v(delay) * 1e-12) / {ramp}, 0), 1))
XCKB  stepb step  vdd 0 sg13g2_inv_1
XCK   ck    stepb vdd 0 sg13g2_inv_1
XLAST ck div divb vdd 0 div_tspc2
XLOAD div div64 div64b vdd 0 div_tspc2

* DIVB is a dynamic node while the TSPC clock is low, so it starts at the
* typical supply, and UP starts low so that an UP decision shows as an edge.
.ic v(divb)=1.2 v(up)=0

.control
set num_threads=1

* ---- Binary search on the divider edge --------------------------------------
* Runs 0 and 1 check the ends of the bracket, every later run halves it. The
* decision is read from the StrongARM outputs at the end of a run, since UP
* follows them and is slow near the balance.
set lower = -100
set upper = 200
set runs  = 16
set run   = 0
while $run < $runs
  if $run = 0
    set delay = $lower
  else
    if $run = 1
      set delay = $upper
    else
      let middle = ($lower + $upper) / 2
      set delay = "$&middle"
    end
  end

  destroy all
  alter vdelay dc = $delay
  tran 2p 0.7n 0 2p

  let half = v(vdd)[0] / 2
  meas tran refck_edge when v(refck)=$&half rise=1 > /dev/null
  meas tran div_edge   when v(div)=$&half rise=1 > /dev/null
  let offset = (div_edge - refck_edge) * 1e12
  let last   = length(time) - 1
  let early  = v(xbbpd.outp)[last] - v(xbbpd.outn)[last]

  if $run = 0
    if early < half
      echo "Error: no clear DOWN decision at the early end of the bracket"
      quit 1
    end
  end
  if $run = 1
    if early > -half
      echo "Error: no clear UP decision at the late end of the bracket"
      quit 1
    end
  end

  if early < 0
    set upper = $delay
    set upper_offset = "$&offset"
  else
    set lower = $delay
    set lower_offset = "$&offset"
  end

  let next = $run + 1
  set run = "$&next"
end

* ---- Check runs one picosecond either side of the balance ------------------
* These run long enough for UP itself to settle, so they confirm the decision
* read from the StrongARM during the search. The later run also gives the
* decision time.
foreach side -1 1
  destroy all
  if $side < 0
    let check = $lower - 1
  else
    let check = $upper + 1
  end
  alter vdelay dc = check
  tran 2p 1.6n 0 2p

  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  if $side < 0
    if v(up)[last] > half
      echo "Error: UP is set one picosecond before the balance"
      quit 1
    end
  else
    if v(up)[last] < half
      echo "Error: UP is not set one picosecond past the balance"
      quit 1
    end
  end
end

meas tran refck_edge when v(refck)=$&half rise=1 > /dev/null
meas tran ref_edge   when v(ref)=$&half rise=1 > /dev/null
meas tran up_edge    when v(up)=$&half rise=1 > /dev/null

* ---- Figures ------------------------------------------------------------------
* offset_ps is the div32 edge after the buffered REF edge (REFCK) at the
* balance, and offset_ref_ps the same balance against REF at the detector
* input. Every edge is taken at VDD/2.
let offset_ps     = ($lower_offset + $upper_offset) / 2
let offset_ref_ps = offset_ps + (refck_edge - ref_edge) * 1e12
let resolution_ps = $upper_offset - $lower_offset
let decision_ps   = (up_edge - refck_edge) * 1e12
print offset_ps offset_ref_ps resolution_ps decision_ps
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
