* Tank inductor

* Lumped 2 nH differential inductor with its series loss, Q = 10 at 2.44 GHz
.subckt tank_inductor p n
.param lt=2n q0=10 f0=2.44e9
ltank p mid {lt}
rloss mid n {2*3.14159265*f0*lt/q0}
.ends tank_inductor
