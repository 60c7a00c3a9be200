# corvane_tielo stand-in for the tie drive bench

kit = "sg13g2_tielo"
function = {L_LO = "0"}
