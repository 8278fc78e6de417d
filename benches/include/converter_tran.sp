* Power-up from zero, so no operating point is needed. The step is bounded at
* 4 ns at the fast speed and 16 ns at the slow one, where every phase is eight
* times longer; the convergence records are in doc/notes (the converter's solver
* settings). The printed grid of an eighth of a clock only serves the code table.
.param t_step={4n + slow*12n}
.tran {tclk/8} {t_stop} 0 {t_step} uic

* KLU factors the matrix in two thirds of Sparse's time, with the same codes
.option klu
