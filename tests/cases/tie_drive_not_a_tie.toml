# corvane_tiehi described with a function of an input, which the tie drive bench must refuse

kit = "sg13g2_buf_1"
function = {L_HI = "A"}
