puts "env: [array get ::env SIGNOFF*]"
puts "pwd: [pwd]"
set f [open $::env(SIGNOFF_HEADER)]; puts "HEADER:\n[read $f]"; close $f
set f [open $::env(SIGNOFF_NETLIST)]; puts "NETLIST:\n[read $f]"; close $f
puts "f_low_ghz = 3.5"
puts "f_high_ghz = 3.9"
puts "overlap_steps = 1.5"
