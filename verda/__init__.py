"""Verda: measurements of the benches' raw data, and (later) the model."""
