************************************************************************
* wrdata_layout.cir  wrdata tables for the reader tests
************************************************************************
* Generates tran_layout.txt and ac_layout.txt when run with ngspice -b in this folder.

*---- clock, reset and a held bit ------------------------------------------
vp1  p1   0    pulse(0 1.8 1u 5n 5n 480n 976.6n)
vrst rst  0    pwl(0 1.8 0.5u 1.8 0.505u 0)
vd   din  0    pulse(0 1.8 1.2u 5n 5n 900n 1953.2n)
rd   din  dout 1k
cd   dout 0    10p

*---- two RC poles for the AC file -----------------------------------------
vin  in   0    dc 0 ac 1
r1   in   outp 1k
c1   outp 0    1n
r2   in   outn 2k
c2   outn 0    1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 100n 1.6u
wrdata tran_layout.txt v(p1) v(rst) v(dout)
ac dec 4 1 1e9
wrdata ac_layout.txt v(outp) v(outn) mag(v(outp))
.endc
.end
