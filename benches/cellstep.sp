Step response of the drain-shift loop in the first and last pseudo-resistor cells
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0
Isens 0 sens 0
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

* STEPS INTO THE SINK NODES
* 100 pA against the 4.5 nA through diode2 keeps the loop small-signal. The bench reaches the cells'
* inner nodes by their hierarchical names.
Istep_first 0 xbench.xdut.xbody.xcell1.n pwl(0 0 1m 0 1.001m 100p)
Istep_last 0 xbench.xdut.xbody.xcell8.n pwl(0 0 1m 0 1.001m 100p)

.control
save v(xbench.xdut.ota_out) v(xbench.xdut.vcm) v(xbench.xdut.xbody.xcell1.g) v(xbench.xdut.xbody.xcell8.g)
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end

tran 0.2u 1.6m 0.9m 0.5u

* Overshoot beyond the settled change, as a share of that change, whichever way the gate moves.
let overshoots = vector(2)
let cell = 0
foreach node xbench.xdut.xbody.xcell1.g xbench.xdut.xbody.xcell8.g
  meas tran before find v($node) at=0.99m
  meas tran after avg v($node) from=1.5m to=1.6m
  meas tran highest max v($node) from=1m to=1.6m
  meas tran lowest min v($node) from=1m to=1.6m
  if abs(after - before) < 1e-5
    echo "Error: the step moved $node by less than 10 uV"
  end
  if after > before
    let overshoots[cell] = 100*(highest - after)/(after - before)
  else
    let overshoots[cell] = 100*(after - lowest)/(before - after)
  end
  let cell = cell + 1
end
let shift_overshoot_pct = vecmax(overshoots)
print shift_overshoot_pct

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
