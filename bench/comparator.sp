* comparator: input offset of the strobed comparator by bisection

* ======================================================================
* comparator.sp  comparator input offset by bisection
* ======================================================================

.include ../cir/comparator.sp

.param vcm   = {vref/3}
.param vdiff = 0
.param rsrc  = 10k

* ---------------------------------------------------------------- supply and bias
vdd   vdd 0 {vdd}
ibias vbp 0 5u
xref  vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- input
* compensator outputs modelled as sources behind their output resistance
vinp  sp  0 {vcm + vdiff/2}
vinn  sn  0 {vcm - vdiff/2}
rinp  sp  inp {rsrc}
rinn  sn  inn {rsrc}
cinp  inp 0 50f
cinn  inn 0 50f

* ---------------------------------------------------------------- strobe
* 125 ns high in every 1 us, 1 ns edges behind the driver resistance; the
* latch resets for 875 ns between strobes, as it does in the 4 us cycle
vstb  stb0  0 pulse(0 {vdd} 0.2u 1n 1n 125n 1u)
vstbb stbb0 0 pulse({vdd} 0 0.2u 1n 1n 125n 1u)
rstb  stb0  strobe  500
rstbb stbb0 strobeb 500

* ---------------------------------------------------------------- comparator and load
xdut  inp inn q qb strobe strobeb vbp vdd 0 comparator
cq    q   0 10f
cqb   qb  0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1

* Each step runs two strobes on the same input and reads the SR latch
* after the second one, so the first clears the state left by the
* operating point. A step whose outputs are not at opposite rails stops
* the search without a figure. The range is not centred on zero, so that
* no probe of a symmetric comparator lands on its exact metastable point;
* 11 steps resolve 49 uV.
setplot const
let lo     = -0.05
let hi     = 0.0495
let steps  = 11
let failed = 0
let probe  = 0
let qend   = 0
let qbend  = 0
let vsup   = 0
let high   = 0
let low    = 0

* decision at each end of the range, then bisection
let k = -2
while k lt steps
  if k eq -2
    let probe = lo
  else
    if k eq -1
      let probe = hi
    else
      let probe = (lo + hi)/2
    end
  end
  alterparam vdiff = $&probe
  reset
  tran 5n 1.45u
  let qend  = v(q)[length(v(q)) - 1]
  let qbend = v(qb)[length(v(qb)) - 1]
  let vsup  = v(vdd)[0]
  setplot const
  destroy all
  let high  = (qend gt 0.9*vsup) & (qbend lt 0.1*vsup)
  let low   = (qend lt 0.1*vsup) & (qbend gt 0.9*vsup)
  if (high eq 0) & (low eq 0)
    echo "comparator: no valid decision at vdiff = $&probe V"
    let failed = 1
    break
  end
  if (k eq -2) & (high eq 1)
    echo "comparator: offset below the search range"
    let failed = 1
    break
  end
  if (k eq -1) & (low eq 1)
    echo "comparator: offset above the search range"
    let failed = 1
    break
  end
  if k ge 0
    if high eq 1
      let hi = probe
    else
      let lo = probe
    end
  end
  let k = k + 1
end

* offset is inp - inn at the switching point
if failed eq 0
  let offset = 1000*(lo + hi)/2
  echo "offset_mv = $&offset"
end
.endc

.end
