# corvane_inv_2 naming a kit cell the PDK does not have

kit = "sg13g2_inv_3"
drive = 2
function = {Y = "!A"}
