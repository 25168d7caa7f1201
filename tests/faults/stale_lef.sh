# deliberate test bug: pin A of the committed bu_inv_1 LEF is shortened by hand, so the
# committed view no longer equals the one just built and the rebuilt check must catch it
set -eu
before=$(cksum < lef/bu_inv_1.lef)
awk '/^  PIN A$/ { inpin = 1 } inpin && /^ *RECT / && !done { $5 = sprintf("%.3f", $5 - 0.1); $0 = "        " $0; done = 1 } { print }' \
    lef/bu_inv_1.lef > lef/bu_inv_1.lef.edited
mv lef/bu_inv_1.lef.edited lef/bu_inv_1.lef
[ "$(cksum < lef/bu_inv_1.lef)" != "$before" ]
