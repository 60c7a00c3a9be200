# corvane_tiehi stand-in for the tie drive bench

kit = "sg13g2_tiehi"
function = {L_HI = "1"}
