vias_lay = [via1_drw,
            via2_drw,
            via3_drw]
metals_lay = [metal1_drw, metal2_drw, metal3_drw]
via_start_index = 1

vias_lay.zip(metals_lay).each_with_index do |(via_lay, metal_lay), index|
  via_no = via_start_index + index
  vn_b_value = drc_rules['Vn_b'].to_f
  vn_b_l = via_lay.space(vn_b_value.um, euclidian)
  vn_b_l.output("V#{via_no}.b", "V#{via_no}.b: Min. Via#{via_no} space: #{vn_b_value} um")
end
