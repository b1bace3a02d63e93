* ----------------------------------------------------------------------------
* runt_top.spice  RUNT charge pump with control and capacitors
* ----------------------------------------------------------------------------

.subckt runt_top vin vout en range vref gnd

xctrl vin vina vinb vout vout_p en range stop ready hold start gnd runt_ctrl
xcore vina vinb vout_p hold start gnd runt_core
xcomp vout tap vref en stop ready gnd runt_comp
xdiv  vout tap en gnd runt_div

* output capacitor, 10 x 2.0 pF
* Ten units of 31.6 um square keep each MIM plate within the usual size
* limit. The bottom plate (met3) faces GND, so its parasitic sits on a supply.
xcout0 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout1 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout2 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout3 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout4 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout5 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout6 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout7 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout8 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcout9 vout gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1

* input capacitor, 10 x 2.0 pF
xcin0 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin1 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin2 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin3 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin4 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin5 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin6 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin7 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin8 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1
xcin9 vin gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1

* wire load estimates
* VOUT and VIN are wide straps over the whole block (about 400 um each),
* and EN runs as far to S_A, S_B, the comparator and the divider. RANGE and
* VREF reach half as far, and the rest are short runs between neighbouring
* blocks.
cwvout vout gnd 40f
cwvin  vin  gnd 40f
cwvoutp vout_p gnd 10f
cwvina vina gnd 20f
cwvinb vinb gnd 20f
cwtap  tap  gnd 2f
cwstop stop gnd 3f
cwrdy  ready gnd 3f
cwen   en   gnd 40f
cwrng  range gnd 20f
cwvref vref gnd 20f

.ends runt_top
