* star_step.sp: 50% delay at the two far ports of a three-port net model driven at its
* driver port by a ramp through 0 ohm (second review, issue 4, case 2).
* Fields: dut the subcircuit text; name its name (ports: driver, far1, far2); t0 ramp
* start, t1 ramp end (0-100% edge = t1 - t0); cload far-port load (F); tstep print and
* largest step, tstop stop time (s). Run: ngspice -b, one thread.
{dut}
Xdut drv far1 far2 {name}
Vdrv drv 0 PWL(0 0 {t0} 0 {t1} 1)
Cl1 far1 0 {cload}
Cl2 far2 0 {cload}
.tran {tstep} {tstop} 0 {tstep}
.meas tran t50_far1 TRIG v(drv) VAL=0.5 RISE=1 TARG v(far1) VAL=0.5 RISE=1
.meas tran t50_far2 TRIG v(drv) VAL=0.5 RISE=1 TARG v(far2) VAL=0.5 RISE=1
.end
