# ==============================================================================
# follower_post.tcl  --  THD of the held follower samples
# ==============================================================================

source [file join [file dirname [info script]] .. scripts spectrum.tcl]

set samples [spectrum::read_samples [file join $env(SIGNOFF_DIR) held.txt] 32]
set figures [spectrum::analyse $samples 15]

puts [format "thd_dbc = %.3f" [dict get $figures thd_dbc]]
puts [format "held_sndr_db = %.3f" [dict get $figures sndr_db]]
puts [format "held_amplitude_v = %.5f" [dict get $figures signal]]
