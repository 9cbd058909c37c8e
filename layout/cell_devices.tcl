package require json

set folder build/layout/devices
file mkdir $folder

set channel [open design/cells.json]
set view [json::json2dict [read $channel]]
close $channel

source layout/devices.tcl

# A straight body with met1 over both heads; the cell's own ring replaces the generator's.
proc write_resistor {folder name model w l} {
    set generator sky130::sky130_fd_pr__${model}
    set parameters [generator_parameters $generator \
        [dict create w $w l $l m 1 nx 1 guard 0 snake 0 full_metal 1 vias 1]]
    draw_generated $name $generator $parameters
    write_gds $folder $name
}

# ONE FILE PER DISTINCT DEVICE
set written {}
dict for {cell entry} [dict get $view cells] {
    foreach device [dict get $entry devices] {
        set model [dict get $device model]
        set w [dict get $device w]
        set l [dict get $device l]
        set name [device_name $model $w $l]
        if {$name ni $written} {
            lappend written $name
            write_device $folder $name $model $w $l
        }
    }
    foreach resistor [dict get $entry resistors] {
        set model [dict get $resistor model]
        set name [device_name $model [dict get $resistor w] [dict get $resistor l]]
        if {$name ni $written} {
            lappend written $name
            write_resistor $folder $name $model [dict get $resistor w] [dict get $resistor l]
        }
    }
}

quit -noprompt
