* Whole-modulator start
* The operating point of the whole modulator does not converge on its own,
* because the rings have no stable state and the integrator has no DC
* feedback. These nodes are pinned for the operating point and released when
* the transient starts. Do not go back to uic: ngspice ignores an .ic on a
* node that only MOS devices touch, so the bias block then restarts from
* zero and takes about 150 ns.

* kick every ring
.ic v(xmod.xqm.ph0)=0 v(xmod.xqm.ph1)={vdd}
.ic v(xmod.xqa.ph0)=0 v(xmod.xqa.ph1)={vdd}
.ic v(xmod.xbias.rph0)=0 v(xmod.xbias.rph1)={vdd}

* integrator outputs and vtune
.ic v(xmod.vintp)=0.6 v(xmod.vintn)=0.6
.ic v(xmod.vtune)=0.6

* input pin loads
cvinp vinp 0 50f
cvinn vinn 0 50f
