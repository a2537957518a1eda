"""Runs that several benches of one sign-off run would make with the same inputs, made once."""
import fcntl
import hashlib
import json
import shutil


def digest(inputs):
    """A digest of named inputs, each as bytes."""
    total = hashlib.sha256()
    for name, content in inputs:
        total.update(name.encode() + b"\0" + len(content).to_bytes(8, "little") + content)
    return total.hexdigest()[:24]


def once(store, key, folder, run):
    """run() fills folder and returns a JSON value. Benches that ask with the same key run it once: the first
    keeps a copy of the folder and the value under store, and the others wait for it and take that copy.
    Returns the value, read back from JSON either way, and whether the folder is a copy. A run that raises
    keeps nothing."""
    store.mkdir(parents=True, exist_ok=True)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "value.json").is_file():
            if folder.exists():
                shutil.rmtree(folder)
            shutil.copytree(kept / "folder", folder)
            return json.loads((kept / "value.json").read_text()), True
        text = json.dumps(run(), indent=1) + "\n"
        partial = store / f"{key}.partial"
        if partial.exists():
            shutil.rmtree(partial)
        shutil.copytree(folder, partial / "folder")
        (partial / "value.json").write_text(text)
        if kept.exists():
            shutil.rmtree(kept)
        partial.rename(kept)
        return json.loads(text), False
