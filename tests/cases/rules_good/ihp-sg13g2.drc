# Test runset: only the include lines matter to the rule table.
logger.info('Starting test DRC rules.')

# %include rule_decks/feol/5_8_gatpoly.drc
# %include rule_decks/beol/5_17_metaln.drc
# %include rule_decks/geometry/3_1_offgrid.drc
