"""penny-gauge measurement and simulation helpers."""
