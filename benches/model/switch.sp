bluewell_sampler model: switch pair conductance against input and gate drive, plate capacitance against level

* The well and the common-mode level are those of the awake channel at this corner,
* set by the model bench as well_level and vcm_level.
.option method=gear reltol=1e-4
.csparam supply={vdd}

* CORE, P SIDE CONDUCTING
vvdd vdd 0 {vdd}
vwell well 0 {well_level}
vcm vcm 0 {vcm_level}
vbottom bottom 0 {vdd}
vtrack_b track_b 0 0
vinput in_p 0 0.6
vdrive drive 0 0.9
bgate_p gate_p 0 v = v(in_p) + v(drive)
vinput_n in_n 0 0.6
vgate_n gate_n 0 0
xcore vdd 0 in_p in_n gate_p gate_n track_b bottom vcm well sample_p sample_n common_p common_n core

* TEST CURRENT INTO THE PLATE
* With the switches open the 1 Gohm resistor sets the plate's level, and the AC
* current then reads its capacitance. It carries nanoamps while they conduct.
itest 0 sample_p dc 50u ac 1
vlevel plate_level 0 0.6
rlevel sample_p plate_level 1G

* SAR SWITCH LOAD, OPEN
xsar_np sample_p 0 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsar_pp sample_p vdd vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cplate_p sample_p 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CONDUCTANCE TABLE
* The drop across the pair at +50 uA and -50 uA removes any leakage offset.
dc vinput 0.3 0.9 0.02 vdrive 0.2 1.2 0.02
let across_up = v(sample_p) - v(in_p)
let level = v(in_p)
let drive = v(drive)
alter itest dc = -50u
dc vinput 0.3 0.9 0.02 vdrive 0.2 1.2 0.02
let across_down = v(sample_p) - v(in_p)
let resistance = (dc1.across_up - across_down) / 100u
let level = dc1.level
let drive = dc1.drive
wrdata conductance.txt level drive resistance

* PLATE CAPACITANCE, SWITCHES OPEN
alter itest dc = 0
alter vdrive dc = -1.5
alter vtrack_b dc = $&supply
foreach plate 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alter vlevel dc = $plate
  ac lin 1 111.328125meg 111.328125meg
  let capacitance = -1 / (2 * pi * 111.328125e6 * imag(v(sample_p)))
  echo "plate_capacitance $plate $&capacitance"
end
.endc
.end
