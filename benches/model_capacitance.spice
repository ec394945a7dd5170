* model block: capacitances and amplifier admittances

* The core sits in the hold state with static controls. The inductors give y, z and out their DC
* point (y = z = VM, out at the input) and are open at the analysis frequencies. Each of y, z and
* out is tied through a 0 V sense source and 1 F to its own AC source, so driving one node with the
* others at AC ground gives one column of the capacitance matrix, and the real part of the current
* into z gives the amplifier's gm and output conductance.

.param level=0.55 drive_y=0 drive_z=0 drive_out=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* HOLD STATE
vtrack track 0 0
vtrack_b track_b 0 {vdd}
vbypass bypass 0 0
vbypass_b bypass_b 0 {vdd}
vhold hold 0 {vdd}
vin vin 0 {level}

* CIRCUIT
xbias iref vcp vdd 0 goush_bias
xcore vin out outb track track_b bypass bypass_b hold iref vcp vdd_core 0 goush_core
lisland xcore.z xcore.y 1e9
lout out vin 1e9

* NODE DRIVES
vsense_y xcore.y ground_y 0
cpin_y ground_y source_y 1
vsource_y source_y 0 dc 0 ac {drive_y}
vsense_z xcore.z ground_z 0
cpin_z ground_z source_z 1
vsource_z source_z 0 dc 0 ac {drive_z}
vsense_out out ground_out 0
cpin_out ground_out source_out 1
vsource_out source_out 0 dc 0 ac {drive_out}

* ADC CAPACITOR OF THE BENCHES
xadc_c1 adc 0 cap_cmim w=10u l=10u
xadc_c2 adc 0 cap_cmim w=10u l=10u
xadc_w1 adc 0 cparasitic c=10f
vsense_adc adc ground_adc 0
cpin_adc ground_adc source_adc 1
vsource_adc source_adc 0 dc 0 ac {drive_out}

.control
set filetype=ascii
op
let vm = v(xcore.z)
let amplifier_current = -i(vdd_core)
echo "vm $&vm" > capacitance.txt
echo "i_amp $&amplifier_current" >> capacitance.txt
destroy all

* Index 0 is 100 kHz (conductances), index 2 is 10 MHz (capacitances).
let omega = 2 * pi * 10meg

alterparam drive_y=1
reset
ac dec 1 100k 10meg
let c_island = -imag(i(vsense_y)[2]) / omega
let c2 = imag(i(vsense_out)[2]) / omega
let gm = -real(i(vsense_z)[0])
echo "c_island $&c_island" >> capacitance.txt
echo "c2 $&c2" >> capacitance.txt
echo "gm $&gm" >> capacitance.txt
destroy all

alterparam drive_y=0
alterparam drive_z=1
reset
ac dec 1 100k 10meg
let c_zz = -imag(i(vsense_z)[2]) / omega
let c1 = imag(i(vsense_out)[2]) / omega
let g_out = -real(i(vsense_z)[0])
echo "c_zz $&c_zz" >> capacitance.txt
echo "c1 $&c1" >> capacitance.txt
echo "g_out $&g_out" >> capacitance.txt
destroy all

alterparam drive_z=0
alterparam drive_out=1
reset
ac dec 1 100k 10meg
let c_oo = -imag(i(vsense_out)[2]) / omega
let c_adc = -imag(i(vsense_adc)[2]) / omega
echo "c_oo $&c_oo" >> capacitance.txt
echo "c_adc $&c_adc" >> capacitance.txt
.endc
