# Rule M1.b: Min. Metal1 space is 0.18 um
m1_b_value = drc_rules['M1_b'].to_f
m1_b_l = metal1_drw.space(m1_b_value.um, euclidian)
m1_b_l.output('M1.b', "M1.b: Min. Metal1 space: #{m1_b_value} um")

# Rule M1.e: Min. Metal1 space beside a wide line is 0.22 um
m1_e_value = drc_rules['M1_e'].to_f
m1_e_width = drc_rules['M1_e_w'].to_f / 2
m1_e_l = metal1_drw.sep(metal1_wide, m1_e_value.um)
m1_e_l.output('M1.e',
              "M1.e: Min. Metal1 space beside a line wider than #{m1_e_width} um is #{m1_e_value} um")

# Rule M1.g: value variable without a drc_rules assignment
m1_g_l.output('M1.g', "M1.g: Min. 45-degree bent Metal1 width is #{m1_g_value} um")
