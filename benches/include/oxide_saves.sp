* nodes of the oxide check
.save v(vdd) v(vinp) v(vinn)
.save v(xcore.ca1_p) v(xcore.ca2_p) v(xcore.fa_p) v(xcore.ca1_n) v(xcore.ca2_n) v(xcore.fa_n)
.save v(xcore.cb1_p) v(xcore.cb2_p) v(xcore.cb1_n) v(xcore.cb2_n)
.save v(xcore.a_in) v(xcore.a_in_b) v(xcore.a_res_s) v(xcore.a_res_s_b)
.save v(xcore.a_res_f) v(xcore.a_res_f_b) v(xcore.b_res_s) v(xcore.b_res_s_b)
.save v(xcore.g_in_p) v(xcore.g_in_n) v(xcore.g_ras_p) v(xcore.g_ras_n)
.save v(xcore.g_raf_p) v(xcore.g_raf_n) v(xcore.g_rbs_p) v(xcore.g_rbs_n)
.save v(xcore.xboot_in_p.top) v(xcore.xboot_in_p.bottom) v(xcore.xboot_in_p.link_gate) v(xcore.xboot_in_p.discharge)
.save v(xcore.xboot_in_n.top) v(xcore.xboot_in_n.bottom) v(xcore.xboot_in_n.link_gate) v(xcore.xboot_in_n.discharge)
.save v(xcore.xboot_ras_p.top) v(xcore.xboot_ras_p.bottom) v(xcore.xboot_ras_p.link_gate) v(xcore.xboot_ras_p.discharge)
.save v(xcore.xboot_ras_n.top) v(xcore.xboot_ras_n.bottom) v(xcore.xboot_ras_n.link_gate) v(xcore.xboot_ras_n.discharge)
.save v(xcore.xboot_raf_p.top) v(xcore.xboot_raf_p.bottom) v(xcore.xboot_raf_p.link_gate) v(xcore.xboot_raf_p.discharge)
.save v(xcore.xboot_raf_n.top) v(xcore.xboot_raf_n.bottom) v(xcore.xboot_raf_n.link_gate) v(xcore.xboot_raf_n.discharge)
.save v(xcore.xboot_rbs_p.top) v(xcore.xboot_rbs_p.bottom) v(xcore.xboot_rbs_p.link_gate) v(xcore.xboot_rbs_p.discharge)
.save v(xcore.xboot_rbs_n.top) v(xcore.xboot_rbs_n.bottom) v(xcore.xboot_rbs_n.link_gate) v(xcore.xboot_rbs_n.discharge)
