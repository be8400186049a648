"""stopstart_qvco: product scripts (phase measurement)."""
