* No kit: the stand-in pad holds its own diode model
.temp 27
