"""jalcmx measurement code."""
