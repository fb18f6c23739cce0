if TABLES.include?('metaln') || BEOL
  [metal2_drw, metal3_drw].each_with_index do |met_lay, index|
    met_no = index + 2

    # Rule Mn.a: Min. Metaln width is 0.20µm
    mn_a_value = drc_rules['Mn_a'].to_f
    mn_a_l = met_lay.width(mn_a_value.um, euclidian)
    mn_a_l.output("M#{met_no}.a", "5.17. M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} μm.")
  end
end
