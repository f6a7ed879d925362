"""ROTAZ product Python."""
