* Test-pin transimpedance against the sensor path at 10 Hz
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}

* SENSOR PATH, NORMAL MODE
Vnormal normal_drive 0 0
Isens 0 sens dc 0 ac 1
Itin_idle 0 tin_idle 0
Xnormal vdd sens tin_idle normal_drive out_normal fixture

* TEST PIN, TEST MODE
Vtesting testing_drive 0 {vdd}
Isens_idle 0 sens_idle 0
Itin 0 tin dc 0 ac 1
Xtesting vdd sens_idle tin testing_drive out_testing fixture

.control
save v(out_normal) v(out_testing) v(xnormal.xdut.ota_out) v(xnormal.xdut.vcm) v(xtesting.xdut.ota_out) v(xtesting.xdut.vcm)
op
if abs(v(xnormal.xdut.ota_out) - v(xnormal.xdut.vcm)) > 0.1
  echo "Error: the normal-mode channel is not in the working state"
end
if abs(v(xtesting.xdut.ota_out) - v(xtesting.xdut.vcm)) > 0.1
  echo "Error: the test-mode channel is not in the working state"
end

ac dec 10 5 20
meas ac z_sensor find vm(out_normal) at=10
meas ac z_tester find vm(out_testing) at=10
let z_sensor_mohm = z_sensor/1e6
let z_tester_mohm = z_tester/1e6
let mismatch_pct = 100*abs(z_tester/z_sensor - 1)
print z_sensor_mohm z_tester_mohm mismatch_pct

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
