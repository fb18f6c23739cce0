class DRC::DRCLayer
    def output(*args)
        puts("Rule %s" % [args[0]])
        original_output(*args)
    end
end

-> do
    GatPoly.space(0.18.um)
end.().output("Gat.b", "Min. GatPoly space or notch = 0.18")
-> do
    [ Activ.ext_enclosed(GatPoly, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()
-> do
    Activ.with_area(nil, 0.122)
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
if $fillerRules
	-> do
	    Activ_filler.space(0.42.um)
	end.().output("AFil.b", "Min. Activ:filler space = 0.42")
end
-> do
    Cont.not(Activ.join(GatPoly))
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
# end.().output("Gat.q", "Commented out = 9.99")
