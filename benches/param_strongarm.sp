StrongARM offset on a slow sweep of the averaged drive, strobed every four periods
.include spice/detector.spice

.param period=7.142857n
.param interval='4*period'
.param first='4*period'
.param sweep='30*interval'
.csparam stop_time={first+2*sweep+period}

* DEVICE UNDER TEST
* The detector comes first in the deck, so its devices take the first draws
* of a mismatch seed.
xdet vdd vss pwm hold strobe high detector

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* AVERAGED DRIVE
* A level in place of the driver output rises from 15 mV below 0.8 vdd to
* 15 mV above and returns, 1 mV per strobe. The latch input is read at each
* strobe, so the filter lag does not enter.
vlevel level 0 pwl(0 {0.8*vdd-0.015} {first} {0.8*vdd-0.015} {first+sweep} {0.8*vdd+0.015} {first+2*sweep} {0.8*vdd-0.015})
rlevel level pwm 50
cgate pwm vss 0.5p

* HOLD AND STROBE THROUGH KIT BUFFERS
* The precharge stays off, so the filter starts from the operating point at
* the level. Each strobe stays high for one period.
vhold holdsrc 0 0
rhold holdsrc holdin 50
xbhold hold holdin vdd vss sg13g2_buf_2
vstrobe strobesrc 0 pulse(0 {vdd} {first} 50p 50p {period-50p} {interval} 60)
rstrobe strobesrc strobein 50
xbstrobe strobe strobein vdd vss sg13g2_buf_2

* LOGIC LOAD
xload highbuf high vdd vss sg13g2_buf_1

.control
set num_threads=1
* A 1 Tohm shunt on every node, since two mismatch seeds stopped on a
* too-small time step without it. It moves the offset by 0.1 uV.
option rshunt=1e12
save v(vdd) v(strobe) v(high) v(xdet.filt2) v(xdet.ref2)
tran 5n $&stop_time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata param_strongarm.dat v(vdd) v(strobe) v(high) v(xdet.filt2) v(xdet.ref2)
.endc
.end
