* only comments
* no subcircuit here
