penny-gauge G2 DC gain through the drawn core alone
.include spice/core.spice
.include benches/g2.spice
.end
