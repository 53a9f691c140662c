"""Measurements of hagvco's benches: edges, line fit, loop gain, and the command benches that use them."""
