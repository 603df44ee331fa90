"""singlespike design tools."""
