# Liberty read check

# Read every library named in the environment
if {![info exists ::env(AMBER_LIBERTY)] || [string trim $::env(AMBER_LIBERTY)] eq ""} {
    error "the environment variable AMBER_LIBERTY is not set"
}
foreach library $::env(AMBER_LIBERTY) {
    read_liberty $library
    puts "read $library"
}
