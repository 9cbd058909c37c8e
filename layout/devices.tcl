# The layout scripts find each file by this name, so both must agree.
proc device_name {model w l} {
    return [string map {. p} [format "%s_w%.2f_l%.2f" $model $w $l]]
}

# A kit generator's defaults with the given keys over them, as its own check returns them.
proc generator_parameters {generator overrides} {
    return [${generator}_check [dict merge [${generator}_defaults] $overrides]]
}

# A new cell of that name, drawn by the generator at the origin.
proc draw_generated {name generator parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    ${generator}_draw $parameters
}

proc write_gds {folder name} {
    gds write $folder/$name.gds
    puts "wrote $folder/$name.gds"
}

# Single finger, no guard ring, gate contact on one side only. The cell scripts draw the
# rings and route every terminal through the met1 strips that full_metal puts over the contacts.
proc write_device {folder name model w l} {
    set generator sky130::sky130_fd_pr__${model}
    set parameters [generator_parameters $generator \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
             full_metal 1 viasrc 100 viadrn 100 viagate 100]]
    draw_generated $name $generator $parameters
    write_gds $folder $name
}
