# Magic's own generator draws the 90-finger 49/0.5 um thick-oxide PMOS (the fingers of out_pmos) with its guard ring
load pfet_g5v0d10v5_f90 -silent
box 0 0 0 0
set parameters [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] {w 49 l 0.5 nf 90 m 1 guard 1}]
set start [::tcl::clock::microseconds]
sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $parameters
puts [format "drawn in %.3f s" [expr {([::tcl::clock::microseconds] - $start) / 1e6}]]
quit -noprompt
