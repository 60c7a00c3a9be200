# corvane_tiehi, a made-up tie cell in the form of a cell description

kit = "sg13g2_tiehi"
function = {L_HI = "1"}
