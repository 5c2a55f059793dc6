core on-resistance against input, real bootstrap gate level
* Codes 0 to 7 drive the trim word, code 8 holds well_enable low so the well sits at vdd.

.param well_code = 0
.option method=gear reltol=1e-4

* SUPPLIES
* The bootstrap supplies ramp from zero, so each Cboot starts discharged.
vsupply vdd 0 {vdd}
vsupply_p vdd_boot_p 0 pwl(0 0 1n {vdd})
vsupply_n vdd_boot_n 0 pwl(0 0 1n {vdd})
vcommon vcm_source 0 0.3
rcommon vcm_source vcm 20

* BIAS AND WELL
.param bit2 = {well_code > 7.5 ? 0 : floor(well_code / 4)}
.param bit1 = {well_code > 7.5 ? 0 : floor(well_code / 2) - 2 * floor(well_code / 4)}
.param bit0 = {well_code > 7.5 ? 0 : well_code - 2 * floor(well_code / 2)}
ibias 0 ibias 20u
vpd pd 0 0
vtrim2 trim2 0 {bit2 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim0 trim0 0 {bit0 * vdd}
venable well_enable 0 {well_code > 7.5 ? 0 : vdd}
vbuffer_load ibias_cm 0 0.6
xbias vdd 0 ibias pd ibias_well ibias_cm bias_gen
xwell vdd 0 ibias_well pd trim2 trim1 trim0 well_enable well vref_cm well_bias

* PHASES, 60 PS EDGES, 4 NS PERIOD
vhold hold_source 0 pulse(0 {vdd} 0.15n 60p 60p 1.59n 4n)
vtrack track_source 0 pulse(0 {vdd} 2n 60p 60p 1.94n 4n)
vtrack_b track_b_source 0 pulse({vdd} 0 2n 60p 60p 1.94n 4n)
vbottom bottom_source 0 pulse(0 {vdd} 2n 60p 60p 1.87n 4n)
rhold hold_source hold 50
rtrack track_source track 50
rtrack_b track_b_source track_b 50
rbottom bottom_source bottom 50

* INPUT, ONE 50 MV STEP IN EACH HOLD FROM THE FOURTH CYCLE, 0.4 TO 0.8 V
vinput_p source_p 0 pwl(0 0.40 13n 0.40 13.1n 0.45 17n 0.45 17.1n 0.50 21n 0.50 21.1n 0.55 25n 0.55
+ 25.1n 0.60 29n 0.60 29.1n 0.65 33n 0.65 33.1n 0.70 37n 0.70 37.1n 0.75 41n 0.75 41.1n 0.80)
vinput_n source_n 0 pwl(0 0.80 13n 0.80 13.1n 0.75 17n 0.75 17.1n 0.70 21n 0.70 21.1n 0.65 25n 0.65
+ 25.1n 0.60 29n 0.60 29.1n 0.55 33n 0.55 33.1n 0.50 37n 0.50 37.1n 0.45 41n 0.45 41.1n 0.40)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* TEST CURRENT INTO THE PLATES WHILE THEIR SWITCHES CONDUCT
itest_p 0 sample_p pulse(0 300u 2n 60p 60p 1.94n 4n)
itest_n 0 sample_n pulse(0 300u 2n 60p 60p 1.94n 4n)
itest_cp 0 common_p pulse(0 300u 2n 60p 60p 1.87n 4n)
itest_cn 0 common_n pulse(0 300u 2n 60p 60p 1.87n 4n)

* SAR SWITCH LOAD
csar_p sample_p 0 20f
csar_n sample_n 0 20f

* DEVICE UNDER TEST
xboot_p vdd_boot_p 0 in_p track track_b hold gate_p bootstrap
xboot_n vdd_boot_n 0 in_n track track_b hold gate_n bootstrap
xcore vdd 0 in_p in_n gate_p gate_n track_b bottom vcm well sample_p sample_n common_p common_n core

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8
  alterparam well_code = $code
  reset
  save v(vdd) v(bottom) v(in_p) v(in_n) v(sample_p) v(sample_n) v(common_p) v(common_n) v(vcm) v(gate_p) v(gate_n) v(track) v(track_b) v(hold) v(well) v(xboot_p.boot_top) v(xboot_p.boot_bottom) v(xboot_p.boost) v(xboot_n.boot_top) v(xboot_n.boot_bottom) v(xboot_n.boost) v(vdd_boot_p) v(vdd_boot_n) i(vsupply_p)
  tran 5p 44n
  let across_p = v(sample_p) - v(in_p)
  let across_n = v(sample_n) - v(in_n)
  let across_cp = v(common_p) - v(vcm)
  let r_p = vector(9)
  let r_n = vector(9)
  let k = 0
  while k < 9
    let t = 11.85e-9 + 4e-9 * k
    meas tran drop_p find across_p at=$&t
    meas tran drop_n find across_n at=$&t
    let r_p[k] = drop_p / 300e-6
    let r_n[k] = drop_n / 300e-6
    let rk = r_p[k]
    echo "r_p_c{$code}_v{$&k} = $&rk"
    let rk = r_n[k]
    echo "r_n_c{$code}_v{$&k} = $&rk"
    let k = k + 1
  end
  let vdd = v(vdd)[0]
  let bow_p = (r_p[0] + r_p[8]) / 2 - r_p[4]
  let bow_n = (r_n[0] + r_n[8]) / 2 - r_n[4]
  echo "bow_p_c$code = $&bow_p"
  echo "bow_n_c$code = $&bow_n"
  meas tran well_level find v(well) at=27.8n
  echo "well_c$code = $&well_level"

  let plate_p = v(sample_p) - v(well)
  let plate_n = v(sample_n) - v(well)
  let input_p = v(in_p) - v(well)
  let input_n = v(in_n) - v(well)
  meas tran plate_p_max max plate_p from=10n to=44n
  meas tran plate_n_max max plate_n from=10n to=44n
  meas tran input_p_max max input_p from=10n to=44n
  meas tran input_n_max max input_n from=10n to=44n
  let forward_well = max(max(plate_p_max, plate_n_max), max(input_p_max, input_n_max))
  echo "forward_plate_well_c$code = $&forward_well"
  if $code = 0
    meas tran drop_cp find across_cp at=27.8n
    let r_bottom = drop_cp / 300e-6
    echo "r_bottom_ohm = $&r_bottom"
    meas tran gate_level_p find v(gate_p) at=27.85n
    meas tran gate_level_n find v(gate_n) at=27.85n
    let boot_level_p = gate_level_p - 0.6
    let boot_level_n = gate_level_n - 0.6
    echo "boot_level_p_v = $&boot_level_p"
    echo "boot_level_n_v = $&boot_level_n"

    meas tran gate_high find v(gate_p) at=11.9n
    let gate_low_level = 0.1 * gate_high
    let gate_high_level = 0.9 * gate_high
    meas tran gate_rise trig v(gate_p) val=$&gate_low_level rise=1 td=9.9n targ v(gate_p) val=$&gate_high_level rise=1 td=9.9n
    meas tran gate_fall trig v(gate_p) val=$&gate_high_level fall=1 td=11.9n targ v(gate_p) val=$&gate_low_level fall=1 td=11.9n
    let half = vdd / 2
    let gate_half = gate_high / 2
    meas tran gate_on_delay trig v(track) val=$&half rise=1 td=9.9n targ v(gate_p) val=$&gate_half rise=1 td=9.9n
    meas tran gate_off_delay trig v(track_b) val=$&half rise=1 td=11.9n targ v(gate_p) val=$&gate_half fall=1 td=11.9n
    meas tran bottom_lead trig v(bottom) val=$&half fall=1 td=11.5n targ v(gate_p) val=$&gate_half fall=1 td=11.9n
    let gate_rise_ps = gate_rise * 1e12
    let gate_fall_ps = gate_fall * 1e12
    let gate_on_delay_ps = gate_on_delay * 1e12
    let gate_off_delay_ps = gate_off_delay * 1e12
    echo "gate_rise_ps = $&gate_rise_ps"
    echo "gate_fall_ps = $&gate_fall_ps"
    echo "gate_on_delay_ps = $&gate_on_delay_ps"
    echo "gate_off_delay_ps = $&gate_off_delay_ps"
    let bottom_lead_ps = bottom_lead * 1e12
    echo "bottom_lead_ps = $&bottom_lead_ps"

    let boot_charge = v(xboot_p.boot_top) - v(xboot_p.boot_bottom)
    meas tran charge_1 find boot_charge at=1.79n
    meas tran charge_2 find boot_charge at=5.79n
    meas tran charge_3 find boot_charge at=9.79n
    meas tran charge_4 find boot_charge at=37.79n
    let boot_charge_pct_1 = 100 * charge_1 / charge_4
    let boot_charge_pct_2 = 100 * charge_2 / charge_4
    let boot_charge_pct_3 = 100 * charge_3 / charge_4
    echo "boot_charge_pct_1 = $&boot_charge_pct_1"
    echo "boot_charge_pct_2 = $&boot_charge_pct_2"
    echo "boot_charge_pct_3 = $&boot_charge_pct_3"

    let gate_top_p = v(gate_p) - v(xboot_p.boot_top)
    let gate_top_n = v(gate_n) - v(xboot_n.boot_top)
    let supply_top_p = v(vdd_boot_p) - v(xboot_p.boot_top)
    let supply_top_n = v(vdd_boot_n) - v(xboot_n.boot_top)
    let under_p = -v(xboot_p.boot_bottom)
    let under_n = -v(xboot_n.boot_bottom)
    let boost_under_p = -v(xboot_p.boost)
    let boost_under_n = -v(xboot_n.boost)
    meas tran gate_top_p_max max gate_top_p from=10n to=44n
    meas tran gate_top_n_max max gate_top_n from=10n to=44n
    meas tran supply_top_p_max max supply_top_p from=10n to=44n
    meas tran supply_top_n_max max supply_top_n from=10n to=44n
    meas tran under_p_max max under_p from=10n to=44n
    meas tran under_n_max max under_n from=10n to=44n
    meas tran boost_under_p_max max boost_under_p from=10n to=44n
    meas tran boost_under_n_max max boost_under_n from=10n to=44n
    let forward_gate_top_v = max(gate_top_p_max, gate_top_n_max)
    let forward_supply_top_v = max(supply_top_p_max, supply_top_n_max)
    let forward_bottom_plate_v = max(under_p_max, under_n_max)
    let forward_boost_v = max(boost_under_p_max, boost_under_n_max)
    echo "forward_gate_top_v = $&forward_gate_top_v"
    echo "forward_supply_top_v = $&forward_supply_top_v"
    echo "forward_bottom_plate_v = $&forward_bottom_plate_v"
    echo "forward_boost_v = $&forward_boost_v"

    let boot_supply = -vdd * i(vsupply_p)
    meas tran boot_energy integ boot_supply from=34n to=42n
    let boot_power_uw = boot_energy / 8e-9 * 1e6
    echo "boot_power_uw = $&boot_power_uw"
  end
end
quit
.endc
.end
