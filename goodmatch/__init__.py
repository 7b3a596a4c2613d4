"""Design and measurement code for the ba24 gain block."""
