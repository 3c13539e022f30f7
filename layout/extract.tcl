drc off
gds read $env(FM_GDS)
if {[cellname list exists $env(FM_TOP)] eq 0} { error "no cell $env(FM_TOP) in $env(FM_GDS)" }
load $env(FM_TOP)
select top cell
expand
port makeall
set i 1
foreach p $env(FM_PORTS) {
    if {[catch {port $p index $i}]} { error "no port label $p" }
    incr i
}
extract do local
extract no resistance
# FM_MODE lvs: devices only; cap: with capacitances
if {$env(FM_MODE) eq "lvs"} {
    extract no capacitance
    extract no coupling
} else {
    extract do capacitance
    extract do coupling
}
extract no adjust
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
if {$env(FM_MODE) ne "lvs"} { ext2spice cthresh 0 }
ext2spice -o $env(FM_OUT)
puts "EXTRACTED $env(FM_OUT)"
quit -noprompt
