# Magic's own generator draws the 176-finger 20/0.5 um thick-oxide PMOS with its guard ring
load pfet_g5v0d10v5_f176 -silent
box 0 0 0 0
set parameters [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] {w 20 l 0.5 nf 176 m 1 guard 1}]
set start [::tcl::clock::microseconds]
sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $parameters
puts [format "drawn in %.3f s" [expr {([::tcl::clock::microseconds] - $start) / 1e6}]]
quit -noprompt
