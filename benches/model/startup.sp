model startup: current that the start-up block takes from a held VOUT once running
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vout=1.8

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vout outs 0 {vout}
Rout outs out 1
Vsense out vout_su 0
Ven ens 0 pwl(0 0 100n 0 100.2n {vdd})
Ren ens en 1k
Vref refs 0 0.3
Rref refs vref 10k
Vfb fbs 0 {0.3*vout/1.8}
Rfb fbs fb 100k
Vrun runs 0 pwl(0 0 1u 0 1.001u {vdd})
Rsrun runs srun 1k
Rbiasok runs biasok 1k

Xsu en vref vout_su fb srun biasok vdd 0 eni enb por vrefs run startup

.control
tran 2n 3u
meas tran vout_i avg i(vsense) from=2.5u to=3u
let resistance = v(out)[length(v(out))-1]/vout_i
echo "startup_r = $&resistance"
.endc
.end
