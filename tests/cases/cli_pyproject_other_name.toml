# A pyproject.toml of some other project, found where ifmux-forge expects its own.
[project]
name = "other-project"
version = "1.0"
