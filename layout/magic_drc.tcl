drc off
gds read $env(FM_GDS)
if {[cellname list exists $env(FM_TOP)] eq 0} { error "no cell $env(FM_TOP) in $env(FM_GDS)" }
load $env(FM_TOP)
select top cell
expand
units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
# markers of the outermost shapes lie outside the cell
box grow center 10um
drc check
drc catchup
units microns print
set count 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "MARK [lmap v $b {format %.3f [string trimright $v um]}] $why"
        incr count
    }
}
puts "DRC_COUNT $count"
quit -noprompt
