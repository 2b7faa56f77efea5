"""tavsqrtfilter measurement code."""
