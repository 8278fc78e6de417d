# Sequencer clocked twice through the input bridge

The first transistor conversion ran without its power-up wait and with the
slots at double speed. The clock entered d_cosim through an adc_bridge with
in_low at 0.3 VDD and in_high at 0.7 VDD, so every clock edge passed through the
unknown state. In Icarus a change from 1 to X is a falling edge and X to 0 is
another, so the flops of both clock edges fired twice per half-clock.

The bridge now has a single threshold at VDD/2 (in_low = in_high), so an input
goes straight from 0 to 1. The sequencer testbench in Icarus never saw this,
because its clock has no unknown state.
