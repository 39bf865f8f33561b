model divider: ratio and current at 1.8 V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vout=1.8

Vout out 0 {vout}
Xdiv out fb 0 divider

.control
op
let ratio = v(fb)/v(out)
let resistance = -v(out)/i(vout)
echo "divider_ratio = $&ratio"
echo "divider_r = $&resistance"
.endc
.end
