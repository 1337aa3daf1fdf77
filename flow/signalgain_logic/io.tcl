# Logic pin sides

# Face every pin towards the analog blocks, so that each join to them is a short stub
set_io_pin_constraint -region right:* -pin_names {
  CLK EN READY AGC HOLD HIGH LOW CLEAR LOOP SETTLE
  GAIN[0] GAIN[1] GAIN[2] GAIN[3] GAIN[4] GAIN[5] GAIN[6] GAIN[7]
}
