package require json

set folder build/layout/devices
file mkdir $folder

set channel [open design/ota.json]
set design [json::json2dict [read $channel]]
close $channel

source layout/devices.tcl

# ONE FILE PER DISTINCT DEVICE
set written {}
dict for {group entry} [dict get $design groups] {
    set model [dict get $entry model]
    set w [dict get $entry w]
    set l [dict get $entry l]
    set name [device_name $model $w $l]
    if {$name in $written} {
        continue
    }
    lappend written $name
    write_device $folder $name $model $w $l
    write_device $folder ${name}_dummy $model $w $l
}

quit -noprompt
