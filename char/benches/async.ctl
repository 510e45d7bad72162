* async.ctl -- ngspice control code of the asynchronous-control benches of a
* flop with an active-low reset (RESET_B, forces Q = 0) or set (SET_B, Q = 1).
* char/bench.py (flop, async_arcs) fills the @@KEY@@ fields; the searches and
* their pass rules are flop.ctl's sections (search, pass_deg, pass_glitch), so
* recovery, removal and the control's pulse width follow the same rules as
* setup, hold and the CLK pulse width.  F is the value the control forces,
* U = 1 - F; D is held at U all run.
*
* One run ("arun") is one transient:
*   CLK: init rising edge at tA (ramp r0, the smallest slew) captures U and
*        falls at tF; an optional test rising edge at tC (ramp rc, 50 % point
*        t50) after which CLK stays high (no later edge in the run).
*   CTL: high (inactive); asserted (falls, ramp rs) at tS in the low phase
*        after the init edge, released (rises, ramp ra) at tR; the table run
*        asserts it once more (a3..a6, Q already at F) and releases it again.
* Ramps are linear 0-100 %: slew 20-80 % = 0.6 * ramp.

*@@ section arun
destroy all
let x = $nrt + 1
set nrt = "$&x"
let rc = @@RC@@
let ra = @@RA@@
let rs = @@RS@@
let r0 = @@R0@@
let u = $u
let tau = $tau
let phh = r0 + 1.5 * u
let tA = 1e-9
let tF = tA + r0 + phh
let tS = tF + r0 + u
let s2 = tS + rs
let tC = @@TC@@
let t50 = @@T50@@
let tR = @@TR@@
* the release never starts before the assertion ends
let dr = tR - s2 - rs / 100
let tR = tR - dr * (dr lt 0)
let r2 = tR + ra
@@LETS@@
let tstop = @@TSTOP@@
let tpre = @@TPRE@@
let tmax = u / @@NSTEP@@
let c1 = tA + r0
let c2 = tF + r0
let c3 = tC + rc
let ta50 = tS + rs / 2
let tend = tstop - tmax / 4
alter @v_clk[pwl] = [ 0 0 $&tA 0 $&c1 @@V@@ $&tF @@V@@ $&c2 0 $&tC 0 $&c3 @@V@@ ]
alter @v_d[pwl] = [ 0 @@DU@@ 1 @@DU@@ ]
alter @v_@@CTL@@[pwl] = [ 0 @@V@@ $&tS @@V@@ $&s2 0 $&tR 0 $&r2 @@V@@ @@TAIL@@ ]
alter cload @@CL@@
set tS = "$&tS"
set ta50 = "$&ta50"
set tR = "$&tR"
set tC = "$&tC"
set t50 = "$&t50"
set tpre = "$&tpre"
set tend = "$&tend"
set tstop = "$&tstop"
@@TRAN@@
meas tran vpre find v(n_q) at=$tpre
meas tran vend find v(n_q) at=$tend
meas tran qmax max v(n_q) from=$tpre to=$tend
meas tran qmin min v(n_q) from=$tpre to=$tend
* state checks, in volts: Q before the tested event and at the end
let okpre = abs(vpre - @@QPRE@@) lt 0.1 * @@V@@
let okend = abs(vend - @@QEND@@) lt 0.1 * @@V@@
set okpre = "$&okpre"
set okend = "$&okend"

*@@ section anldm
* one table point of the control-to-Q arc: retried with a 3x longer time scale
* until Q settles (as flop.ctl's nldm).  Energies: the assertion (Q changes,
* the load's C*V^2 removed on a Q rise), the release and the second assertion
* (Q does not change: the control pin's own energy).
set u = $@@UVAR@@
set tau = 0
set nr = 0
set k = 0
set need = 1
while $need eq 1
  @@RUN@@
  let x = $nr + 1
  set nr = "$&x"
  meas tran vtl find v(n_q) at=$tR
  let okt = abs(vtl - @@QEND@@) lt 0.02 * @@V@@
  let ok = okpre and okend and okt
  set ok = "$&ok"
  if $ok eq 1
    meas tran tcq trig at=$ta50 targ v(n_q) val=@@VH@@ @@EDGE@@=1 td=$tS
    meas tran s20 when v(n_q)=@@V20@@ @@EDGE@@=1 td=$tS
    meas tran s80 when v(n_q)=@@V80@@ @@EDGE@@=1 td=$tS
    let slew = abs(s80 - s20)
    let ureal = tcq + 1.7 * slew
    let fine = $u lt 3 * ureal
    set fine = "$&fine"
    meas tran qarc integ @@ISUP@@ from=$tS to=$tR
    meas tran qrel integ @@ISUP@@ from=$tR to=$a3
    meas tran qras integ @@ISUP@@ from=$a3 to=$a5
    let earc = -@@V@@ * qarc - @@QEND@@ * @@CL@@ * @@V@@
    let erel = -@@V@@ * qrel
    let eras = -@@V@@ * qras
    if $fine eq 1
      set need = 0
      echo R @@CELL@@ @@KEY@@ @@I@@ @@J@@ $&tcq $&slew $&earc $&erel $&eras $u $nr
      set tcqv = "$&tcq"
      set uused = $u
    end
    let x = ureal
    set u = "$&x"
  else
    let x = 3 * $u
    set u = "$&x"
  end
  let x = $k + 1
  set k = "$&x"
  if $k gt 8
    echo E @@CELL@@ @@KEY@@ @@I@@ @@J@@ Q did not settle
    set need = 0
  end
end
@@AFTER@@

*@@ section anom
* the undegraded clk-to-Q of a capture after the control's release (released
* long before the edge): the nominal of the recovery search
set u = $@@UVAR@@
let x = @@TAU@@
set tau = "$&x"
set nr = 0
@@RUN@@
let x = $nr + 1
set nr = "$&x"
let ok = okpre and okend
set ok = "$&ok"
if $ok eq 1
  meas tran tx when v(n_q)=@@VH@@ cross=LAST
  let x = tx - $t50
  set @@NOMVAR@@ = "$&x"
  echo R @@CELL@@ @@KEY@@ @@I@@ @@J@@ $&x $tau
else
  set @@NOMVAR@@ = 1
  echo E @@CELL@@ @@KEY@@ @@I@@ @@J@@ no capture after a release long before the edge
end
