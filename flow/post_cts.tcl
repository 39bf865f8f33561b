# The 40 MHz domain has six sinks beside its clock gate, where CTS's tree costs about 4 uA and saves nothing,
# so its buffers are removed again. Hold repair after global routing sees the result.
set tree [get_cells -quiet clkbuf_*_clk_on]
if {[llength $tree] > 0} {
  remove_buffers {*}$tree
  detailed_placement
}
