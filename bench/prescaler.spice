Lowtrio prescaler dividing by 32 behind the output buffer

.include ../spice/prescaler.spice

.param fin = 5.6g
.param t_off = 40n

* Supplies, the prescaler on its own
vsupply vdd 0 {vdd}
vprescaler vdd_prescaler 0 {vdd}

* Tank node A1 and the centre tap at its DC level, each behind 200 ohm
vtank tank 0 dc 0.65 sin(0.65 0.25 {fin} 0)
rtank tank a1 200
vcentre centre 0 dc 0.65
rcentre centre centre_tap 200

* NBIAS from the 100 uA reference diode
iref 0 nbias dc 100u
rref nbias 0 2meg
xreference nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725

xbuffer a1 centre_tap outp outn nbias vdd 0 cml_buffer

* Radio divider load on its own bias, always enabled
iref_radio 0 nbias_radio dc 100u
rref_radio nbias_radio 0 2meg
xreference_radio nbias_radio nbias_radio 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xradio outp outn radio_p radio_n nbias_radio vdd vdd 0 cml_div2

* Wire load estimates, as in the top level
cwire_outp outp 0 15f
cwire_outn outn 0 15f

* Enable through a kit buffer, low from t_off
ven_level en_level 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 100p} 0)
ren en_level en_input 200
xen_driver en_input 0 0 vdd vdd presc_en sky130_fd_sc_hd__buf_2

xprescaler outp outn nbias presc_en presc vdd_prescaler 0 prescaler

* Seeded divider noise
* Both dividers are symmetric and start from a differential current on each
* master latch, the thermal noise of one 1.2 kohm load over 20 GHz.
.param noise_step = 25p
.param divider_sigma = 0.5u
inoise_divider xprescaler.xdivider.mn xprescaler.xdivider.mp dc 0 trrandom(2 {noise_step} 0 {divider_sigma} 0)
inoise_radio xradio.mn xradio.mp dc 0 trrandom(2 {noise_step} 0 {divider_sigma} 0)

* A kit cell input and the calibration logic input on PRESC
xpresc_cell presc 0 0 vdd vdd presc_cell sky130_fd_sc_hd__buf_2
xpresc_logic presc 0 0 vdd vdd presc_logic sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(outp) v(outn) v(presc) i(vprescaler)

* Top input frequency, enabled until 40 ns
tran 1p 55n 0
let vdiff = v(outp) - v(outn)
let half = v(vdd)[0] / 2

* Time 4 PRESC periods and 128 input periods
meas tran presc_a_5g6 when v(presc)=$&half rise=2
meas tran presc_b_5g6 when v(presc)=$&half rise=6
meas tran input_a_5g6 when vdiff=0 rise=20
meas tran input_b_5g6 when vdiff=0 rise=148
meas tran on_5g6 avg i(vprescaler) from=$&presc_a_5g6 to=$&presc_b_5g6
meas tran off_5g6 avg i(vprescaler) from=45n to=55n

let ratio_5g6 = 128 / (input_b_5g6 - input_a_5g6) / (4 / (presc_b_5g6 - presc_a_5g6))
let idd_enabled_5g6_ma = -1000 * on_5g6
let idd_disabled_ua = -1e6 * off_5g6
echo "ratio_5g6 = $&ratio_5g6"
echo "idd_enabled_5g6_ma = $&idd_enabled_5g6_ma"
echo "idd_disabled_ua = $&idd_disabled_ua"

* Bottom of the range, enabled until 70 ns
alterparam fin=3.2g
alterparam t_off=70n
reset
tran 1p 80n 0
let vdiff = v(outp) - v(outn)
let half = v(vdd)[0] / 2

* Time 4 PRESC periods and 128 input periods
meas tran presc_a_3g2 when v(presc)=$&half rise=2
meas tran presc_b_3g2 when v(presc)=$&half rise=6
meas tran input_a_3g2 when vdiff=0 rise=20
meas tran input_b_3g2 when vdiff=0 rise=148
meas tran on_3g2 avg i(vprescaler) from=$&presc_a_3g2 to=$&presc_b_3g2

let ratio_3g2 = 128 / (input_b_3g2 - input_a_3g2) / (4 / (presc_b_3g2 - presc_a_3g2))
let idd_enabled_3g2_ma = -1000 * on_3g2
echo "ratio_3g2 = $&ratio_3g2"
echo "idd_enabled_3g2_ma = $&idd_enabled_3g2_ma"
.endc

.end
