* pair stand-in: ideal drain currents with a set offset, for the bench's tests only
* Side A's share falls as V(INP) - V(INN) rises past offset, as in a pFET pair.

.subckt pair tail inp inn dp dn vss
.param share_slope = 0.05
rtail tail vss 1e8
bside_a vss dp i = {ibias} / (1 + exp((v(inp) - v(inn) - {offset}) / {share_slope}))
bside_b vss dn i = {ibias} / (1 + exp(-(v(inp) - v(inn) - {offset}) / {share_slope}))
.ends pair
