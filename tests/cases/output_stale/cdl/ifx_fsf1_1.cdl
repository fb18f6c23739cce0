* stale CDL of ifx_fsf1_1 from an earlier build
