# ----------------------------------------------------------------------------
# __init__.py    Measurement code of the haute-quad benches
# ----------------------------------------------------------------------------
"""Sideband extraction, quadrature estimation and collector-emitter scans."""
