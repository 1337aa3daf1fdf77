* Small top

.subckt small VDD A
+ Y
.ends small
