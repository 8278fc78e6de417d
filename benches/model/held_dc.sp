* OTA static transfer in the held amplify phase: the differential input at the OTA pins
* swept over sweep_low to sweep_high in sweep_step, the output difference at each step.
* Writes dc.txt, input and output a line.
.control
save v(inp) v(inn) v(outp) v(outn)
dc vinj_p $&sweep_low $&sweep_high $&sweep_step
let v_in = v(inp) - v(inn)
let v_out = v(outp) - v(outn)
set wr_singlescale
option numdgt=12
wrdata dc.txt v_in v_out
.endc
