bias loop stability and start-up
.include spice/bias.spice

* SUPPLY AND REFERENCE
vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vref ref 0 dc 0.1 pwl(0 0 20n 0.1)
rref ref vbot 20

* LOOP BROKEN BETWEEN OTA AND FOLLOWER
* The inductor closes the loop at DC and the capacitor drives the follower
* gate at AC. creplica stands in for the follower gate that the inductor
* hides from the OTA output.
xota vdd 0 vbot sense ota bias_ota
xcore vdd 0 gate sense pgate pcasc ngate bias_core
lbreak ota gate 1e6
cinject gate drive 1
vdrive drive 0 dc 0 ac 1
creplica ota 0 50f
cpgate pgate 0 3p
cpcasc pcasc 0 1p
cngate ngate 0 0.5p

* COMPLETE BIAS FOR START-UP AND OFFSET
xbias vdd 0 vbot spgate spcasc sngate bias
cspgate spgate 0 3p
cspcasc spcasc 0 1p
csngate sngate 0 0.5p
xpunit pmid spgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=10
xpcas pout spcasc pmid vdd sg13_lv_pmos w=8u l=0.5u ng=10
vpout pout 0 0.3
xnunit nout sngate 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
vnout nout 0 0.4

.control
set num_threads=1

* START-UP FROM THE SUPPLY RAMP
tran 0.5n 400n
let ip = i(vpout)
let n = length(ip) - 1
let ifinal = ip[n]
let k = n
while k gt 0
  if abs(ip[k]/ifinal - 1) gt 0.01
    break
  end
  let k = k - 1
end
let startup_ns = time[k]*1e9
let punit_ua = ifinal*1e6
let nunit_ua = -i(vnout)[n]*1e6
let offset_mv = (v(xbias.sense)[n] - v(vbot)[n])*1e3
echo startup_ns = $&startup_ns
echo punit_ua = $&punit_ua
echo nunit_ua = $&nunit_ua
echo offset_mv = $&offset_mv

* LOOP GAIN
ac dec 40 1k 10g
let loop = -v(ota)/v(gate)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db find mag at=1k
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
let phase_margin_deg = 180 + phase_ugf
let unity_gain_mhz = ugf/1e6
echo phase_margin_deg = $&phase_margin_deg
echo unity_gain_mhz = $&unity_gain_mhz
.endc
.end
