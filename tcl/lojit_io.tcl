# Every line printed here starts with LOJIT, so that lojit can refuse anything else OpenSTA says.
proc say {args} {
    puts "LOJIT [join $args { }]"
}

proc setting {name} {
    global env
    if {![info exists env(LOJIT_$name)]} {
        error "LOJIT_$name is not set"
    }
    return $env(LOJIT_$name)
}
