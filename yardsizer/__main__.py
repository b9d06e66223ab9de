from yardsizer.cli import main

main()
