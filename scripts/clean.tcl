#!/usr/bin/env tclsh
# Remove everything the build and the benches made
cd [file dirname [file dirname [file normalize [info script]]]]
file delete -force build
