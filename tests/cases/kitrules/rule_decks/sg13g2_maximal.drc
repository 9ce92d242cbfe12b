-> do
    PActHV.ext_enclosed(NWell, 0.62.um)
end.().output("NW.c1", "Min. NWell enclosure of P+Activ inside ThickGateOx = 0.62")
-> do
    [ Activ.ext_enclosed(GatPoly, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()
-> do
    Metal1_endcap.dup
end.().output("M1.c1", "Min. Metal1 endcap enclosure of Cont (rule M1.c = 0.00 applies to the other sides) = 0.05")
-> do
    Cont.ext_not(Metal1)
end.().output("Cnt.h", "Cont must be covered with Metal1")
