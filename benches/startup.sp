startup: whole core from a supply ramp, sequencer running, state at the end of the power-up wait
.param slow=0
.param tclk=40n
.param t_release={5*tclk}
.param t_reset_low=1
.param t_reset_high=2

* the wait ends when the first conversion starts, 34.5 clocks after reset falls; the
* settled state is read in the second conversion's track phase, 140 clocks later
.param t_wait_end={39.5*tclk - 1n}
.param t_settled={179.5*tclk}
.param t_stop={t_settled + 1n}
.csparam t_wait_end={t_wait_end} t_settled={t_settled} vdd_value={vdd}

* input at 0.25 LSB from the multiplexer's 1 kOhm
Vinp vinp_source 0 pwl(0 0 {t_ramp} {0.6 + 0.25*1.2/2048})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 pwl(0 0 {t_ramp} {0.6 - 0.25*1.2/2048})
Rinn vinn_source vinn 1k

.include benches/include/converter_fixture.sp

.save v(xcore.outp) v(xcore.outn) v(xcore.vcm)
.save v(xcore.xboot_raf_p.top) v(xcore.xboot_raf_p.bottom)
.save v(xcore.xboot_ras_n.top) v(xcore.xboot_ras_n.bottom)
* The OTA is simulated from its extracted layout, where the tail is four devices
* with the extraction's own names. A new layout renames them, and the measure
* then fails rather than read the wrong device.
.save @n.xcore.xota.x39.nsg13_lv_pmos[ids] @n.xcore.xota.x57.nsg13_lv_pmos[ids]
.save @n.xcore.xota.x87.nsg13_lv_pmos[ids] @n.xcore.xota.x88.nsg13_lv_pmos[ids]
.include benches/include/converter_tran.sp

.control
.include benches/include/converter_run.sp

* OTA first-stage current, from its tail devices
let tail_ab = @n.xcore.xota.x39.nsg13_lv_pmos[ids] + @n.xcore.xota.x57.nsg13_lv_pmos[ids]
let tail = tail_ab + @n.xcore.xota.x87.nsg13_lv_pmos[ids] + @n.xcore.xota.x88.nsg13_lv_pmos[ids]
meas tran tail_wait find tail at=$&t_wait_end
meas tran tail_settled find tail at=$&t_settled
let ota_current_error_pct = 100*abs(tail_wait - tail_settled)/abs(tail_settled)
echo "ota_current_error_pct = $&ota_current_error_pct"

* output common mode against the CMFB target
meas tran outp_wait find v(xcore.outp) at=$&t_wait_end
meas tran outn_wait find v(xcore.outn) at=$&t_wait_end
meas tran vcm_wait find v(xcore.vcm) at=$&t_wait_end
let cm_error_mv = 1000*abs((outp_wait + outn_wait)/2 - vcm_wait)
echo "cm_error_mv = $&cm_error_mv"

* boost capacitors of two residue cells that charge during the wait
meas tran top_f find v(xcore.xboot_raf_p.top) at=$&t_wait_end
meas tran bottom_f find v(xcore.xboot_raf_p.bottom) at=$&t_wait_end
meas tran top_s find v(xcore.xboot_ras_n.top) at=$&t_wait_end
meas tran bottom_s find v(xcore.xboot_ras_n.bottom) at=$&t_wait_end
let boot_error_f = 100*abs(vdd_value - (top_f - bottom_f))/vdd_value
let boot_error_s = 100*abs(vdd_value - (top_s - bottom_s))/vdd_value
let boot_error_pct = max(boot_error_f, boot_error_s)
echo "boot_error_pct = $&boot_error_pct"
.endc
.end
