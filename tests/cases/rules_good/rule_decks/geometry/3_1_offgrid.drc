if TABLES.include?('offgrid') || (TABLES.include?('main') && OFFGRID)
    GRID = 5.nm
    activ_drw.ongrid(GRID).output("activ_drw_Offgrid", "3.1 activ_drw_Offgrid: activ_drw layer is Offgrid")
end
