# appraise-rc LEF: Magic writes the whole IP's abstract from its GDS (make views)
gds readonly true
gds read $::env(IP_GDS)
load appraise_rc
select top cell
port makeall
foreach {name use class} {vdd power inout vss ground inout en signal input c0 signal input
                          c1 signal input c2 signal input osc signal output} {
    if {[port $name index] == ""} {
        puts stderr "lef: no pin $name in the layout"
        quit -noprompt
    }
    select clear
    findlabel $name
    port use $use
    port class $class
}
lef write $::env(IP_LEF) -hide
quit -noprompt
