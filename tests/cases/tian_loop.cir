************************************************************************
* tian_loop.cir  two-pole loop broken for Tian runs
************************************************************************
* Generates the four tian_*.txt tables when run with ngspice -b in this folder.

.param gm=2m ra=100k ca=1p rc=100k rf=20k rin=50k cin=2p
.param vac=1 iac=0 nsign=-1

*---- p half ---------------------------------------------------------------
gp   ap   0    inp  0    {gm}
rap  ap   0    {ra}
cap  ap   0    {ca}
vxp  bp   ap   dc 0 ac {vac}
ixp  0    ap   dc 0 ac {iac}
rfp  bp   inp  {rf}
rinp inp  0    {rin}
cinp inp  0    {cin}

*---- n half ---------------------------------------------------------------
gn   an   0    inn  0    {gm}
ran  an   0    {ra}
can  an   0    {ca}
vxn  bn   an   dc 0 ac {nsign*vac}
ixn  0    an   dc 0 ac {nsign*iac}
rfn  bn   inn  {rf}
rinn inn  0    {rin}
cinn inn  0    {cin}

*---- coupling, differential only ------------------------------------------
rc   ap   an   {rc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 5 1e4 1e9
wrdata tian_dm_v.txt v(bp) v(bn) v(ap) v(an)
alterparam vac=0
alterparam iac=1
reset
ac dec 5 1e4 1e9
wrdata tian_dm_i.txt i(vxp) i(vxn)
alterparam nsign=1
reset
ac dec 5 1e4 1e9
wrdata tian_cm_i.txt i(vxp) i(vxn)
alterparam vac=1
alterparam iac=0
reset
ac dec 5 1e4 1e9
wrdata tian_cm_v.txt v(bp) v(bn) v(ap) v(an)
.endc
.end
