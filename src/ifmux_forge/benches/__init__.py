"""Benches that signoff runs on the extracted cells, and the same benches run on their own."""
