[[spec]]
name = "noise
