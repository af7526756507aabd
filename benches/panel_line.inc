* the panel's data line, five sections of 2 kOhm and 4 pF for each column
.subckt panel_line OUT FAR columns=1
r1 OUT l1 {2k/columns}
c1 l1 0 {4p*columns}
r2 l1 l2 {2k/columns}
c2 l2 0 {4p*columns}
r3 l2 l3 {2k/columns}
c3 l3 0 {4p*columns}
r4 l3 l4 {2k/columns}
c4 l4 0 {4p*columns}
r5 l4 FAR {2k/columns}
c5 FAR 0 {4p*columns}
.ends panel_line
