# Kit device generators

# Draw each line of devices.txt (cell, model, parameters) into its own GDS
set listing [open devices.txt]
while {[gets $listing line] >= 0} {
    lassign $line name model params
    puts "devices: $name ($model $params)"
    load $name -silent
    box values 0 0 0 0
    set values [dict merge [sky130::${model}_defaults] $params]
    set values [sky130::${model}_check $values]
    sky130::${model}_draw $values
    select top cell
    property FIXED_BBOX [box values]
    gds write $name.gds
}
close $listing
quit -noprompt
