* Whole-modulator start from uic
* The operating point of the whole modulator does not converge, so every
* whole-modulator transient starts from uic with these nodes preset.

* kick both rings
.ic v(xmod.xqm.ph0)=0 v(xmod.xqm.ph1)={vdd}
.ic v(xmod.xqa.ph0)=0 v(xmod.xqa.ph1)={vdd}

* loop filter at its operating point
.ic v(xmod.sump)=0.75 v(xmod.sumn)=0.75
.ic v(xmod.vintp)=0.6 v(xmod.vintn)=0.6
.ic v(xmod.ap)=0.6 v(xmod.an)=0.6

* pin loads of the bench sources
cclk clk 0 20f
cvinp vinp 0 50f
cvinn vinn 0 50f
