* ----------------------------------------------------------------------------
* runt_core.spice  ring, bank B and both pump chains
* ----------------------------------------------------------------------------

.subckt runt_core vina vinb vout_p hold start gnd

* ring, one crossed pair closes the loop
xring1 p3n p3p p1p p1n ca1p ca1n hold start vina gnd runt_btro_cell
xring2 p1p p1n p2p p2n ca2p ca2n hold start vina gnd runt_btro_cell
xring3 p2p p2n p3p p3n ca3p ca3n hold start vina gnd runt_btro_cell

* bank B, one cell later than bank A so the packets interleave
xbankb1 p2p p2n cb1p cb1n vinb gnd runt_bankb_cell
xbankb2 p3p p3n cb2p cb2n vinb gnd runt_bankb_cell
xbankb3 p1n p1p cb3p cb3n vinb gnd runt_bankb_cell

* pump A
xpumpa1 vina v1a ca1p ca1n gnd runt_pump_stage
xpumpa2 v1a  v2a ca2p ca2n gnd runt_pump_stage
xpumpa3 v2a  vout_p ca3p ca3n gnd runt_pump_stage

* pump B
xpumpb1 vinb v1b cb1p cb1n gnd runt_pump_stage
xpumpb2 v1b  v2b cb2p cb2n gnd runt_pump_stage
xpumpb3 v2b  vout_p cb3p cb3n gnd runt_pump_stage

* wire load estimates
* Phases run about 60 um between cells and to bank B, clock lines about 30 um to
* their pump stage, pump links about 40 um (met2, about 0.1 fF/um with fringe).
cwp1p p1p  gnd 6f
cwp1n p1n  gnd 6f
cwp2p p2p  gnd 6f
cwp2n p2n  gnd 6f
cwp3p p3p  gnd 6f
cwp3n p3n  gnd 6f
cwa1p ca1p gnd 3f
cwa1n ca1n gnd 3f
cwa2p ca2p gnd 3f
cwa2n ca2n gnd 3f
cwa3p ca3p gnd 3f
cwa3n ca3n gnd 3f
cwb1p cb1p gnd 3f
cwb1n cb1n gnd 3f
cwb2p cb2p gnd 3f
cwb2n cb2n gnd 3f
cwb3p cb3p gnd 3f
cwb3n cb3n gnd 3f
cwv1a v1a  gnd 4f
cwv2a v2a  gnd 4f
cwv1b v1b  gnd 4f
cwv2b v2b  gnd 4f
cwhold  hold  gnd 10f
cwstart start gnd 10f

.ends runt_core
