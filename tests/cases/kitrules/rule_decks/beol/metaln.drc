mets_lay = [metal3_drw, metal4_drw]
metal_start_index = 3

mets_lay.each_with_index do |met_lay, index|
  met_no = index + metal_start_index
  mn_b_value = drc_rules['Mn_b'].to_f
  mn_b_l = met_lay.space(mn_b_value.um, euclidian)
  mn_b_l.output("M#{met_no}.b", "M#{met_no}.b: Min. Metal#{met_no} space: #{mn_b_value} um")
end
