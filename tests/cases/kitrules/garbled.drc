m1_b_value = drc_rules['M1_b'].to_f
m1_b_l = metal1_drw.space(m1_b_value.um, euclidian)
