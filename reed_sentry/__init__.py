"""Measurement, trim and datasheet code of the reed-sentry supply supervisor."""
