* Small top with a port the LEF lacks

.subckt small VDD A Y Z
.ends small
