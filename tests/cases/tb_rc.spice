* iffy-effort testbench: RC stage included by the run-cache deck
.subckt tb_rc in out
r1 in out 1k
c1 out 0 10f
.ends
