* First TSPC 2/3 cell
.subckt divider_tspc23_first clk out modin modout p vdd vss

* Prescaler flip-flop, q takes nor(q, swallow) on the rising clk edge
* This cell runs at fvco/2 and fvco/3, up to 3.5 GHz at slow. Its clock gates are the
* converter's last load, so the clocked pull-ups of x and y are narrower than in the
* later cells. That keeps the converter's short phase near one oscillator period, and
* x still recharges well inside it.
XMa1 a1 swallow vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMa2 a2 q a1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMa3 x clk a2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa4 x q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa5 x swallow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa6 y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMa7 y x a3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa8 a3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa9 q y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa10 q clk a4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa11 a4 y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Modulus latch, modout = modin and q, transparent while clk is low
* modout must rise after q rises and before clk rises, so xm is pulled down hard and
* loaded lightly. modout must also fall within the short low phase after q falls, or
* the swallow latch samples it high a second time, so the xm pull-up through q and the
* modout pull-down are wider than in the later cells.
XMb1 b1 clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2 xm modin b1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb3 xm q b1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb4 xm modin b2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb5 b2 q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb6 b3 xm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb7 modout clk b3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb8 modout xm vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Swallow latch, swallow = modout and p, transparent while clk is high
* swallow must fall fully before clk falls, or the floating level leaks into x.
XMc1 xs modout vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc2 xs p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3 xs modout c1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc4 c1 p c2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc5 c2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc6 swallow xs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7 swallow xs c3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8 c3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output buffer
* q is dynamic while clk is low, so the next cell's clock and the outside loads hang on
* a static buffer.
XMd1 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd3 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd4 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
* out runs about 30 um to the next cell, the rest stay inside the cell.
Cwx x vss 1f
Cwy y vss 1f
Cwq q vss 2f
Cwxm xm vss 1f
Cwmodout modout vss 2f
Cwxs xs vss 1f
Cwswallow swallow vss 1f
Cwqb qb vss 1f
Cwout out vss 3f
.ends divider_tspc23_first
