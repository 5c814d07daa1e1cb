# openrcx parasitics of the routed block, read back for every corner; a driver left without them stops the run
proc routed_parasitics {rules spef corners who} {
  extract_parasitics -ext_model_file $rules
  write_spef $spef
  foreach corner $corners {
    read_spef -corner $corner $spef
  }
  sta::redirect_string_begin
  report_parasitic_annotation
  set annotation [sta::redirect_string_end]
  if {![regexp {Found 0 unannotated drivers} $annotation] ||
      ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "$who: the spef leaves drivers unannotated\n$annotation"
  }
}
