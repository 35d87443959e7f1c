import subprocess


class DirtyTree(Exception):
    pass


def clean_commit(root):
    """short hash of HEAD in a tree without uncommitted changes, for a record that names its commit"""
    def git(*args):
        result = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
        if result.returncode != 0:
            raise DirtyTree(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout

    changes = git("status", "--porcelain")
    if changes.strip():
        raise DirtyTree("the tree has uncommitted changes, so no commit can be named:\n" + changes.rstrip())
    return git("rev-parse", "--short=7", "HEAD").strip()
