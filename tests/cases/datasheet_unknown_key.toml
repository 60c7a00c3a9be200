# corvane_inv_2 with a key the datasheet does not know

kit = "sg13g2_inv_2"
drive = 2
function = {Y = "!A"}
threshold = "lvt"
