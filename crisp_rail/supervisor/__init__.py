"""The supply supervisor's parts, each an instance of a library primitive."""
