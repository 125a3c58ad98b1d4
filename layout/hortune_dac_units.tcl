# hortune_dac unit plan
# Written by scripts/write_dac.py; edit the script, not this file.

# Unit kinds of the 9 x 9 array, bottom row first, without the ring of dummies
# that layout/hortune_dac.tcl adds. Each group is placed in mirror pairs about the
# centre, so its centroid is the centre, and each series pair has its top and bottom
# units on opposite sides of the centre. The 1-unit segment takes the centre unit.
# ref and spare have odd counts, so exact symmetry is impossible for them.
# Their odd units sit next to the centre, at row 3 column 4 and row 5 column 4,
# which moves the centroid of ref down by 1/35 of a row pitch
# and that of spare up by 1/3 of a row pitch.
set unit_rows {
    {ref          seg3         ref          base         ref          seg3         seg4         ref          spare}
    {base         seg4         ref          ref          ref          half_top     round_top    ref          seg4}
    {seg2         seg4         ref          seg4         base         ref          seg4         seg1         ref}
    {ref          seg3         ref          seg4         ref          ref          seg2         ref          ref}
    {seg4         base         seg3         ref          seg0         ref          seg3         base         seg4}
    {ref          ref          seg2         ref          spare        seg4         ref          seg3         ref}
    {ref          seg1         seg4         ref          base         seg4         ref          seg4         seg2}
    {seg4         ref          round_bottom half_bottom  ref          ref          ref          seg4         base}
    {spare        ref          seg4         seg3         ref          base         ref          seg3         ref}
}

# Drain, gate and source of each kind
set unit_terminals {
    ref          {iref iref vss}
    base         {base iref vss}
    half_top     {base iref half_mid}
    half_bottom  {half_mid iref vss}
    round_top    {round iref round_mid}
    round_bottom {round_mid iref vss}
    seg0         {seg0 iref vss}
    seg1         {seg1 iref vss}
    seg2         {seg2 iref vss}
    seg3         {seg3 iref vss}
    seg4         {seg4 iref vss}
    spare        {vss vss vss}
}
