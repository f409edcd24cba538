"""Design values the model and the production trim share."""

# Cfb = Cu (TRIM_BASE_UNITS + code): the fixed part of the feedback capacitor in trim units
TRIM_BASE_UNITS = 384
