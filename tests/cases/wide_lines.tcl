# Known cases for scripts/wide_lines.drc, drawn in Magic into wide_lines.gds in the current
# folder. Each case sits 10 um right of the last (the last two further); the comment gives the
# markers the runset must find there.

gds rescale false
cellname rename (UNNAMED) wide_lines
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# two 0.45 um lines 0.225 um apart over a run of 1.07 um: one M2.e
rect metal2 0 0 0.45 3
rect metal2 0.675 1.5 1.125 2.57
# the same lines 0.25 um apart: none
rect metal2 10 0 10.45 3
rect metal2 10.7 0 11.15 3
# two 0.35 um lines, neither wide, 0.225 um apart over 3 um: none
rect metal2 20 0 20.35 3
rect metal2 20.575 0 20.925 3
# a 0.2 um line 0.225 um beside a 0.45 um line over a run of 0.9 um: none
rect metal2 30 0 30.45 3
rect metal2 30.675 1 30.875 1.9
# the same over a run of 2 um: one M2.e
rect metal2 40 0 40.45 3
rect metal2 40.675 0.5 40.875 2.5
# Metal1, a 0.2 um line 0.2 um beside a 0.35 um line over 2 um: one M1.e
rect metal1 50 0 50.35 3
rect metal1 50.55 0.5 50.75 2.5
# Metal3, two 0.45 um lines 0.23 um apart over 2 um: one M3.e
rect metal3 60 0 60.45 3
rect metal3 60.68 0.5 61.13 2.5
# Metal4, a 0.3 um line 0.5 um beside a 10.5 um plate over 11 um: one M4.f
rect metal4 70 0 80.5 12
rect metal4 81 0.5 81.3 11.5
# TopMetal2, two 5.5 um lines 4 um apart over 52 um: one TM2.bR
rect metal7 90 0 95.5 60
rect metal7 99.5 4 105 56

select top cell
gds write wide_lines.gds
quit -noprompt
