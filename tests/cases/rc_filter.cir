rc filter for the raw file tests

* Source, pulse for the transient, unit AC for the sweep
v1 in 0 dc 0.5 pulse(0 1 1n 1n 1n 20n 50n) ac 1
r1 in out 1k
c1 out 0 10p

* Analyses, one plot each
.op
.tran 0.5n 20n
.ac dec 2 1e6 1e9
.end
