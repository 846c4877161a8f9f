# Detailed-route DRC of the final layout

read_db $::env(DRC_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(DRC_REPORT)

set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  error "check_drc left no marker category"
}
puts "drc markers [$category getMarkerCount]"
