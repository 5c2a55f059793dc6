bluewell_sampler model: noise and slew of each node on the bottom phase's path, a jitter estimate from .noise

* ngspice has no periodic noise analysis. Each node's noise is taken from .noise in the
* state before the bottom phase falls, and the model divides it by the node's slew in the
* transient below and adds the stages in quadrature.
.param period=4n
.csparam period={period}
.csparam supply={vdd}
.option method=gear reltol=1e-4

* CLOCK GENERATOR, AWAKE, WITH THE CORE AS ITS LOAD
vvdd vdd 0 {vdd}
xclock vdd 0 clk 0 vdd vdd clk_gated track track_b bottom hold clock_gen
xcore vdd 0 common common gate gate track_b bottom vcm well sample_p sample_n common_p common_n core
vcommon common 0 0.6
vgate gate 0 1.6
vcm vcm 0 0.3
vwell well 0 0.9
* The plates float while their bottom switches are open, so 1 Gohm gives them a DC level.
rfloat_cp common_p vcm 1G
rfloat_cn common_n vcm 1G
cwire_bottom bottom 0 25f
cwire_track track 0 15f
cwire_track_b track_b 0 25f
cwire_hold hold 0 15f

* CLOCK, 50 OHM, 60 PS EDGES
vclock clock_source 0 dc {vdd} ac 1 pulse({vdd} 0 1n 60p 60p {period/2-60p} {period})
rclock clock_source clk 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NODE NOISE, CLOCK HIGH
op
foreach node clk clk_gated xclock.clk_delayed_0 xclock.clk_delayed_1 xclock.clk_delayed xclock.clk_late xclock.bottom_early xclock.bottom_pre_0 xclock.bottom_pre_1 xclock.bottom_pre_2 xclock.bottom_pre bottom
  noise v($node) vclock dec 10 1k 1T
  let node_noise = onoise_total
  echo "node_noise $node $&node_noise"
  reset
end

* SLEWS, ONE FALL OF THE CLOCK
tran 2p 4n
let clock_gated = v(clk_gated)
let delayed_0 = v(xclock.clk_delayed_0)
let delayed_1 = v(xclock.clk_delayed_1)
let delayed = v(xclock.clk_delayed)
let late = v(xclock.clk_late)
let early = v(xclock.bottom_early)
let pre_0 = v(xclock.bottom_pre_0)
let pre_1 = v(xclock.bottom_pre_1)
let pre_2 = v(xclock.bottom_pre_2)
let pre = v(xclock.bottom_pre)
let clock = v(clk)
let bottom_phase = v(bottom)
wrdata clock_path.txt clock clock_gated delayed_0 delayed_1 delayed late early pre_0 pre_1 pre_2 pre bottom_phase
.endc
.end
