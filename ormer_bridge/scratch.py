"""Scratch folders that a tool run starts empty, so no earlier output can be read as new."""

import shutil
from pathlib import Path


class ScratchError(Exception):
    pass


def clear_folder(folder, keep=()):
    """Empty folder (creating it), after checking it holds none of keep and is no working folder.

    keep lists the run's inputs: a folder that holds one of them, or the current folder or
    one above it, is refused rather than emptied.
    """
    folder = Path(folder)
    resolved = folder.resolve()
    here = Path.cwd().resolve()
    if resolved == here or resolved in here.parents:
        raise ScratchError(f"scratch folder {folder} is the working folder or above it")
    for path in keep:
        if resolved in Path(path).resolve().parents:
            raise ScratchError(f"scratch folder {folder} holds the input {path}")
    if folder.is_symlink() or (folder.exists() and not folder.is_dir()):
        raise ScratchError(f"scratch folder {folder} is not a plain folder")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder
