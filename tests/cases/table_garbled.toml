# a rule table cut off inside a table header

grid = 0.005

[rule."M1.a"
value = 0.16
