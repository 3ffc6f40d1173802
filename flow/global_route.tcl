# Pin access with one access point a pin
# The stock flow asks for three points a pin, which cost about a second of CPU for each unique cell placement
# on this kit. Global routing takes one, as detailed routing does (DETAILED_ROUTE_ARGS), for a quarter of the time.
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points 1 {*}$args
}
