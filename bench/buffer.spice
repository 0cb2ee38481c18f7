Lowtrio output buffer swing into the divider and prescaler

.include ../spice/prescaler.spice

.param fin = 5.4g

* Supplies, the buffer on its own
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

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

xbuffer a1 centre_tap outp outn nbias vdd_buffer 0 cml_buffer

* Radio divider load on its own bias, always enabled
iref_radio 0 nbias_radio dc 100u
rref_radio nbias_radio 0 2meg
xreference_radio nbias_radio nbias_radio 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xradio outp outn radio_p radio_n nbias_radio vdd vdd 0 cml_div2

* Prescaler, enabled through a kit buffer
ven_level en_level 0 {vdd}
ren en_level en_input 200
xen_driver en_input 0 0 vdd vdd presc_en sky130_fd_sc_hd__buf_2
xprescaler outp outn nbias presc_en presc vdd 0 prescaler
xpresc_load presc 0 0 vdd vdd presc_logic sky130_fd_sc_hd__buf_2

* Wire load estimates, as in the top level
cwire_outp outp 0 15f
cwire_outn outn 0 15f

.control
save v(outp) v(outn) v(a1) i(vtank) i(vbuffer)

* Run each frequency for 8 ns and judge the last 5 ns, a whole number of periods
foreach freq 5.4e9 3.2e9
  alterparam fin=$freq
  reset
  tran 1p 8n 0
  let vdiff = v(outp) - v(outn)
  meas tran diff_max max vdiff from=3n to=8n
  meas tran diff_min min vdiff from=3n to=8n
  let swing = diff_max - diff_min

  * Project A1 and its current on the drive frequency
  let omega = 2 * pi * $freq
  let vcos = v(a1) * cos(omega * time)
  let vsin = v(a1) * sin(omega * time)
  let icos = -i(vtank) * cos(omega * time)
  let isin = -i(vtank) * sin(omega * time)
  meas tran v_cos integ vcos from=3n to=8n
  meas tran v_sin integ vsin from=3n to=8n
  meas tran i_cos integ icos from=3n to=8n
  meas tran i_sin integ isin from=3n to=8n
  let norm = v_cos * v_cos + v_sin * v_sin
  let cin = 1e15 * (i_cos * v_sin - i_sin * v_cos) / norm / omega
  let gin = 1e6 * (i_cos * v_cos + i_sin * v_sin) / norm

  if $freq > 4e9
    meas tran ibuffer avg i(vbuffer) from=3n to=8n
    let idd = -1000 * ibuffer
    echo "swing_5g4_vpp = $&swing"
    echo "cin_5g4_ff = $&cin"
    echo "gin_5g4_us = $&gin"
    echo "idd_buffer_ma = $&idd"
  else
    echo "swing_3g2_vpp = $&swing"
    echo "cin_3g2_ff = $&cin"
    echo "gin_3g2_us = $&gin"
  end
end
.endc

.end
