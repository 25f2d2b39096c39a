Loop loaded on both sides of its break, for the CMFB testbench's injection method
* T(s) = gm1 gm2 Zm (Zx || Zy): a 20 Mohm driver with 20 fF against a 0.2 pF load. The break and its
* two runs are those of the CMFB testbench.

* LOOP
g1 m 0 y 0 100n
rm m 0 1g
cm m 0 1p
g2 0 x m 0 100n
rx x 0 20meg
cx x 0 20f
ry y 0 1e12
cy y 0 0.2p

* BREAK
vinject y x dc 0 ac 0
iinject 0 x dc 0 ac 0

.control
set num_threads=1
alter @vinject[acmag] = 1
ac dec 20 10 100meg
let tv = -v(x)/v(y)
wrdata loop_v.dat tv
alter @vinject[acmag] = 0

alter @iinject[acmag] = 1
ac dec 20 10 100meg
let ti = -(1 + i(vinject))/i(vinject)
wrdata loop_i.dat ti
.endc
.end
