small deck for the composer
R1 a 0 {vdd}
.end
