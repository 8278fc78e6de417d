* StrongARM comparator with a reference pair and a NAND hold latch
.subckt comparator vdd vss inp inn refp refn clk q qb

* tail
* Weak and long, so the tail node falls slowly and the pair integrates for about 2 ns.
* A fast tail kicks the 2 kOhm residue through Cgs while the taps stay put, which moved
* both thresholds 45 mV outward with a 2 um / 0.13 um tail.
XMtail tail clk vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input and reference pairs
* The two pairs share the tail, so drain_p falls first and q goes high when
* inp - inn > refp - refn. At the trip point each side has one gate at each tap voltage,
* which leaves no systematic offset. NMOS because a PMOS pair at the 0.6 V common mode
* has under 0.5 V of Vsg at 1.08 V and carries only a few hundred nA at ss and -20 C.
* 0.5 um2 each for about 5.5 mV of threshold sigma at a few fF of input capacitance
XMinp drain_p inp tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrefn drain_p refn tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinn drain_n inn tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrefp drain_n refp tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled latch
* 1 um each, regeneration well under 1 ns into the hold latch gates
XMlatch_np latch_p latch_n drain_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_nn latch_n latch_p drain_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_pp latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlatch_pn latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to vdd while clk is low
* minimum devices, 180 ns of reset leaves them plenty of time
XMreset_lp latch_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_ln latch_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_dp drain_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreset_dn drain_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers
* Two inverters on each side keep the hold latch off latch_p and latch_n. Driven directly,
* the NAND gates load them according to the last decision, which moved both thresholds
* 5 mV outward (10 mV with a fast tail). Minimum inverters, they only drive gates.
XMbuf1_pp decide_p latch_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf1_np decide_p latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf1_pn decide_n latch_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf1_nn decide_n latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf2_pp set_b decide_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf2_np set_b decide_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf2_pn reset_b decide_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf2_nn reset_b decide_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND hold latch
* minimum devices, the latch only drives the sequencer input wire
XMq_p1 q set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq_p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq_n1 q set_b q_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq_n2 q_stack qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqb_p1 qb reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqb_p2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqb_n1 qb reset_b qb_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqb_n2 qb_stack q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XW_tail tail vss cparasitic c=1f
XW_drain_p drain_p vss cparasitic c=1f
XW_drain_n drain_n vss cparasitic c=1f
XW_latch_p latch_p vss cparasitic c=1f
XW_latch_n latch_n vss cparasitic c=1f
XW_decide_p decide_p vss cparasitic c=0.5f
XW_decide_n decide_n vss cparasitic c=0.5f
XW_set_b set_b vss cparasitic c=0.5f
XW_reset_b reset_b vss cparasitic c=0.5f
XW_q q vss cparasitic c=1f
XW_qb qb vss cparasitic c=1f
.ends comparator
