if TABLES.include?('gatpoly') || FEOL
  # Rule Gat.a: Min. GatPoly width is 0.13µm
  gat_a_value = drc_rules['Gat_a'].to_f
  gata_l1 = gatpoly_drw.width(gat_a_value.um, euclidian)
  gata_l1.output('Gat.a', "5.8. Gat.a : Min. GatPoly width: #{gat_a_value} µm")

  # Rule Gat.b: Min. GatPoly space or notch is 0.18µm.
  gat_b_value = drc_rules['Gat_b'].to_f
  gatb_l1 = gatpoly_drw.space(gat_b_value.um, euclidian)
  gatb_l1.output('Gat.b', "5.8. Gat.b :Min. GatPoly space or notch: #{gat_b_value} µm.")

  # Rule Gat.g: Min. GatPoly width for 45-degree bent shapes if the bend length is > 0.39 µm is 0.16 um
  gat_g_value = drc_rules['Gat_g'].to_f
  gat_g_length = drc_rules['Gat_g_length'].to_f
  gat_g = gatpoly_drw.edges.with_angle(45, absolute).with_length(gat_g_length.um, nil).width(gat_g_value.um, euclidian)
  gat_g.output('Gat.g',
               "5.8. Gat.g Min. GatPoly width for 45-degree bent shapes if the bend GatPoly length is > 0.39 µm is #{gat_g_value} um")

  # gat_q.output('Gat.q', "5.8. Gat.q : drc_rules['Gat_q'] is commented out")
  gat_z = gatpoly_drw.not_interacting(activ_drw)
  gat_z.output('Gat.z', '5.8. Gat.z : GatPoly must touch Activ')
end
