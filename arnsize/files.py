"""Input file reader"""

import tomllib
from pathlib import Path

import yaml


def read_mapping(path, what, error):
    """A YAML or TOML file that must hold a mapping; anything else raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    text = path.read_text()
    language = "TOML" if path.suffix == ".toml" else "YAML"
    try:
        data = tomllib.loads(text) if language == "TOML" else yaml.safe_load(text)
    except (tomllib.TOMLDecodeError, yaml.YAMLError) as problem:
        raise error(f"{path}: not valid {language} ({problem})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: not a mapping")
    return path, data
