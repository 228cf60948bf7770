"""vastapline's model and measurement code."""
