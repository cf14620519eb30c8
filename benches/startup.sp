Bias start-up under fast and slow supply ramps and from the zero-current state

.param ramp=1u hold=0

* Supply ramp
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* Bias block with a representative mirror load
XBIAS vdd 0 vbn vbp vmid vls vth bias
XWVBN vbn 0 cparasitic c=20f
XWVBP vbp vdd cparasitic c=20f
XLOADN load_n vbn 0 0 sg13_hv_nmos w=2u l=2u m=20
VLOADN vdd load_n 0
XLOADP load_p vbp vdd vdd sg13_hv_pmos w=4u l=2u m=140  $ every PMOS mirror unit of the channel, 138
VLOADP load_p 0 0

* Master current through a bench copy of the mirror
XCOPY copy vbn 0 0 sg13_hv_nmos w=2u l=2u
VCOPY vdd copy 0

* Zero-current state held by bench switches until 2 us after the ramp
VHOLD hold_control 0 pwl(0 {hold} {ramp+2u} {hold} {ramp+2.01u} 0)
SHOLDN vbn 0 hold_control 0 hold_switch
SHOLDP vbp vdd hold_control 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.control
set num_threads=1
save vbn vbp VCOPY#branch

* Ramp of 1 us
tran 20n 21u
meas tran master find i(VCOPY) at=21u
let bias_ua = master*1e6
echo "ramp of 1 us"
echo "bias_ua = $&bias_ua"

* Ramp of 100 us
alterparam ramp=100u
reset
tran 200n 120u
meas tran master find i(VCOPY) at=120u
let bias_ua = master*1e6
echo "ramp of 100 us"
echo "bias_ua = $&bias_ua"

* Released from zero current
alterparam ramp=1u
alterparam hold=1
reset
tran 20n 23u
meas tran held find i(VCOPY) at=2.9u
meas tran master find i(VCOPY) at=23u
let held_ua = held*1e6
let bias_ua = master*1e6
echo "released from zero current at full supply"
echo "held_ua = $&held_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
