# the first table is never closed

[ifx_einvn_1
source = "cells/einvn_1.cir"
output = "Z"
