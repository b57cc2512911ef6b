* Comparator stand-in with unequal edge delays

* CMP follows the sign of XA against KA through two delayed copies. Their
* AND (edges=1) rises after the longer delay and falls after the shorter,
* and their OR (edges=0) does the opposite. With still=1 CMP never moves.
* Idraw is a planted supply current. H1 and H2 stand for the back end's
* input: their difference follows the sign delayed by back, so the back end's
* own delay is each edge's delay less back; with back_still=1 they never move.
.subckt comparator xa xb ka kb ph ofs swap ibias cmp vdd vss
+ first={case_first} second={case_second} edges={case_edges} still={case_still} draw={case_draw}
+ back={case_back} back_still={case_back_still}
Bsign sign vss V = 0.5*(1 + tanh(v(xa, ka)/1u))
Bdrive_first drive_first vss V = v(sign, vss)
Tfirst drive_first vss late_first vss Z0=50 TD={first}
Rfirst late_first vss 50
Bdrive_second drive_second vss V = v(sign, vss)
Tsecond drive_second vss late_second vss Z0=50 TD={second}
Rsecond late_second vss 50
Bcmp cmp vss V = (1 - still)*v(vdd, vss)*(edges*min(v(late_first, vss), v(late_second, vss))
+ + (1 - edges)*max(v(late_first, vss), v(late_second, vss)))
Bdrive_back drive_back vss V = v(sign, vss)
Tback drive_back vss late_back vss Z0=50 TD={back}
Rback late_back vss 50
Bh1 h1 vss V = (1 - back_still)*(1 - v(late_back, vss)) + back_still
Bh2 h2 vss V = (1 - back_still)*v(late_back, vss)
Rbias ibias vss 1meg
Idraw vdd vss {draw}
.ends
