# Small deck for the rule parser.
# m1.width(0.2, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.2um")
m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14um")
m1.space(0.145, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.145um")
m1.edges.space(0.5).output("m1.2_a", "m1.2_a : min. m1 spacing of wide m1 : 0.5um")
m1.with_area(0..0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um²")
m2.with_area(0..0.0677).output("m2.6", "m2.6 : min. m2 area : 0.0677um²")
m2.width(0.14, euclidian).output("m2.1", "m2.1 : min. m2 width")
  nsdm.not(areaid_ce).space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing : 0.38um")
  nsdm.not(areaid_ce).space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing : 0.38um")
  psdm.not(areaid_ce).space(0.38, euclidian).output("psdm.1", "psdm.1 : min. psdm spacing : 0.38um")
  psdm.not(areaid_ce).space(0.4, euclidian).output("psdm.1", "psdm.1 : min. psdm spacing : 0.4um")
