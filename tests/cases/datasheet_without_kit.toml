# corvane_inv_2 without its kit cell

drive = 2
function = {Y = "!A"}
