* gate charge of @MODEL@ w=@W@ l=@L@ ng=@NG@ m=@M@ at pre_layout 1 and 0
.lib @CORNER_LIB@ @SECTION@
.temp @TEMPERATURE@

* RAILS
vown own 0 @OWN@
vother other 0 @OTHER@

* GATE RAMPS
vg_own_1 g_own_1 0 pwl(0 0 @DELAY@ 0 @RAMP_END@ @VDD@ @STOP@ @VDD@)
vg_own_0 g_own_0 0 pwl(0 0 @DELAY@ 0 @RAMP_END@ @VDD@ @STOP@ @VDD@)
vg_other_1 g_other_1 0 pwl(0 0 @DELAY@ 0 @RAMP_END@ @VDD@ @STOP@ @VDD@)
vg_other_0 g_other_0 0 pwl(0 0 @DELAY@ 0 @RAMP_END@ @VDD@ @STOP@ @VDD@)

* DEVICES (drain gate source bulk)
x_own_1 own g_own_1 own own @MODEL@ w=@W@ l=@L@ ng=@NG@ m=@M@ pre_layout=1
x_own_0 own g_own_0 own own @MODEL@ w=@W@ l=@L@ ng=@NG@ m=@M@ pre_layout=0
x_other_1 other g_other_1 own own @MODEL@ w=@W@ l=@L@ ng=@NG@ m=@M@ pre_layout=1
x_other_0 other g_other_0 own own @MODEL@ w=@W@ l=@L@ ng=@NG@ m=@M@ pre_layout=0

* CHARGE OVER THE RAMP AND ITS SETTLING
* ngspice integrates the current through each gate source, so these are the gate charges with the sign turned
.meas tran charge_own_1 integ i(vg_own_1) from=@DELAY@ to=@END@
.meas tran charge_own_0 integ i(vg_own_0) from=@DELAY@ to=@END@
.meas tran charge_other_1 integ i(vg_other_1) from=@DELAY@ to=@END@
.meas tran charge_other_0 integ i(vg_other_0) from=@DELAY@ to=@END@
@TRAN@
.end
