* Code table for adcmeasure.post: the digital outputs and the input sources on
* a grid of an eighth of a clock, and the timing the post step needs to place
* each sampling instant.
echo "tclk $&tclk" > timing.txt
echo "vdd $&vdd_value" >> timing.txt
echo "conversions $&conversions" >> timing.txt
echo "t_first $&t_first" >> timing.txt
echo "t_conversion $&t_conversion" >> timing.txt
set wr_singlescale
set wr_vecnames
linearize v(valid) v(track) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp_source) v(vinn_source)
wrdata codes.txt v(valid) v(track) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp_source) v(vinn_source)
unset wr_singlescale
unset wr_vecnames
setplot tran1
