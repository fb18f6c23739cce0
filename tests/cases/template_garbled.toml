# a row template with two equals signs on one line

kit = "ihp-sg13g2"
height = = 3.78
