"""Entry point of the sizing command"""

from lusgen.sizing.command import main

if __name__ == "__main__":
    main()
