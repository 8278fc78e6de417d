* vectors of the code table and the power
.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(track)
.save v(vinp_source) v(vinn_source)
.save i(Vdd) i(Vrefp) i(Vrefn) i(Vinp) i(Vinn)
.save v(xcore.outp) v(xcore.outn) v(xcore.vcm)
