# lna_core LEF abstract from the GDS that the layout run wrote
# Run from the repository's top

gds read build/layout/lna_core.gds
load lna_core
select top cell

# Port directions and uses
set uses {
    rf_in   {input  analog}
    rf_out  {output analog}
    src     {inout  analog}
    d1      {inout  analog}
    d2      {inout  analog}
    iref    {input  analog}
    bias_en {input  signal}
    pre     {input  signal}
    vdd     {inout  power}
    vss     {inout  ground}
}

# Magic only warns about a port it cannot find, so the labels are compared here
set labelled {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    lappend labelled [port $index name]
}
if {[lsort $labelled] ne [lsort [dict keys $uses]]} {
    puts "Error: lef: the layout's ports are [lsort $labelled]"
    quit -noprompt
}
dict for {net setting} $uses {
    port $net class [lindex $setting 0]
    port $net use [lindex $setting 1]
}

# Metal resistors as obstructions
# Metal under a resistor marker is a type of its own in Magic, and the kit's
# LEF table has no layer for it, so lef write would leave the replica's met1
# serpentine out. We swap every such piece for the obstruction type of the
# same metal, in the cell in memory only. The kit locks the obstruction types,
# and box values take internal units only with the "i" suffix.
foreach {marker resistor obstruction} {
    LIRES rli obsli MET1RES rm1 obsm1 MET2RES rm2 obsm2
    MET3RES rm3 obsm3 MET4RES rm4 obsm4 MET5RES rm5 obsm5
} {
    tech unlock $obstruction
    select top cell
    feedback clear
    cif see $marker
    set areas {}
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
        lappend areas [box values]
    }
    feedback clear
    foreach area $areas {
        box values {*}[lmap value $area { string cat $value i }]
        erase $resistor
        paint $obstruction
    }
    puts "lef: $marker [llength $areas] pieces covered"
}

select top cell
lef write build/layout/lna_core.lef
quit -noprompt
